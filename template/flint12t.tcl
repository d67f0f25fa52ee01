# flint12t row template

namespace eval flint12t {
    variable row [dict create \
        library        flint12t \
        kit            sky130A \
        grid_um        0.005 \
        tracks         12 \
        track_um       0.34 \
        height_um      4.08 \
        site           flint12t \
        site_width_um  0.46 \
        site_class     CORE \
        site_symmetry  Y \
        midline_um     2.04 \
        nwell_over_um  0.19 \
        rail_layer     metal1 \
        rail_width_um  0.48 \
        li_rail_um     0.17 \
        pin_layer      locali \
        pin_x0_um      0.23 \
        pin_dx_um      0.46 \
        pin_y0_um      0.17 \
        pin_dy_um      0.34 \
        pull_up        sky130_fd_pr__pfet_01v8_hvt \
        pull_down      sky130_fd_pr__nfet_01v8 \
        nfet_drawn_min_um 0.36 \
        nfet_model_min_um 0.42 \
        l_min_um       0.15 \
        finger_um      0.42 \
        unit_um        0.84 \
        max_inputs     5 \
        max_weight_sum 10 \
        drives         {1 2 4} \
        clock_drives   {1 2 4 8} \
        kinds          {inv buf clkbuf tl tap fill tiehi tielo} \
    ]

    # routing tracks: layer {pitch_x pitch_y}, offset half a pitch
    variable tracks [dict create \
        li1  {0.46 0.34} \
        met1 {0.34 0.34} \
        met2 {0.46 0.46} \
        met3 {0.68 0.68} \
        met4 {0.92 0.92} \
        met5 {3.40 3.40} \
    ]

    # ports in the kit's order
    variable supplies {VGND VNB VPB VPWR}

    proc get {key} {
        variable row
        return [dict get $row $key]
    }
}
