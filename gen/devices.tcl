# flint12t device list

source [file join [file dirname [file normalize [info script]]] .. template flint12t.tcl]

namespace eval devices {
    # inverter sizes at drive 1, um
    variable inv_n_um 0.65
    variable inv_p_um 1.00

    # buffer output stages at drive 1 and the least first stages, um, as in
    # the kit's buf and clkbuf
    # The clock buffer's p/n of 2.38 balances its rise and fall delay.
    variable buf_n_um 0.65
    variable buf_p_um 1.00
    variable buf_first {0.42 0.64}
    variable clkbuf_n_um 0.42
    variable clkbuf_p_um 1.00
    variable clkbuf_first {0.42 1.00}

    # largest finger the painter places in each half row
    variable n_finger_max_um 1.35
    variable p_finger_max_um 1.34

    # folding that the threshold layout needs: the pair and footer split in
    # even counts about the sense tile's axis, and the network precharge in
    # fingers short enough for a gate contact under the p row
    variable fold [dict create even {MFOOT MPAIRL MPAIRR} short {MPREINL MPREINR} short_um 0.84]

    # threshold cell at drive 1, W and L in um, from the second sizing study
    # Legs keep a W/L of 1.317 at any finger width, so a wider finger from the
    # spec line is a larger leg at the same current density. Each network node
    # carries an hvt pfet capacitor in the upper half, gate on VGND.
    variable tl [dict create \
        leg_aspect     1.317 \
        pair_n         {4.00 0.30} \
        pair_p         {0.84 0.30} \
        precharge      {0.84 0.30} \
        precharge_net  {2.00 0.15} \
        cap_n          {0 0} \
        cap_p          {1.34 5.0} \
        bridge         {0.42 2.0} \
        footer         {6.0 0.15} \
        sense_n        {1.00 0.15} \
        sense_p        {0.84 0.15} \
        latch_n        {0.42 0.15} \
        latch_p        {0.84 0.15} \
        clock_first    {0.65 1.00} \
        clock_second   {1.50 3.00} \
    ]

    # input pins of a threshold cell, in weight order
    variable inputs {A B C D E}
}

# Return the ports of a cell as {name direction use} in the kit's order
proc devices::ports {cell} {
    switch [dict get $cell kind] {
        inv  { set signals {{A input signal} {Y output signal}} }
        buf - clkbuf { set signals {{A input signal} {X output signal}} }
        tl {
            variable inputs
            set signals {{CLK input clock} {Q output signal}}
            foreach pin [lrange $inputs 0 [llength [dict get $cell weights]]-1] {
                lappend signals [list $pin input signal]
            }
        }
        tap  { return {{VGND inout ground} {VPWR inout power}} }
        fill { set signals {} }
        default { error "devices: no device list for kind [dict get $cell kind] yet ([dict get $cell cell])" }
    }
    set supplies {{VGND inout ground} {VNB inout ground} {VPB inout power} {VPWR inout power}}
    return [lsort -index 0 [concat $signals $supplies]]
}

# Split a width into equal fingers no wider than the painter's limit
proc devices::fingers {width limit} {
    set count [expr {int(ceil($width / $limit - 1e-9))}]
    return [list $count [share $width $count]]
}

# Return a width's share of one finger, rounded up to the grid
proc devices::share {width count} {
    return [format %.3f [expr {ceil($width / $count / 0.005 - 1e-6) * 0.005}]]
}

# Return an inverter stage folded into the same finger count on both sides
proc devices::stage {index input output wn wp} {
    variable n_finger_max_um
    variable p_finger_max_um
    set count [expr {max([lindex [fingers $wn $n_finger_max_um] 0], [lindex [fingers $wp $p_finger_max_um] 0])}]
    return [list [mos MN$index n $output $input VGND [share $wn $count] $count] \
        [mos MP$index p $output $input VPWR [share $wp $count] $count]]
}

# Return a two-stage buffer whose first stage is a quarter of the second, at least the given sizes
proc devices::buffer {output wn wp first} {
    lassign $first least_n least_p
    set first_n [expr {max($least_n, $wn / 4.0)}]
    set first_p [expr {max($least_p, $wp / 4.0)}]
    return [concat [stage 0 A mid $first_n $first_p] [stage 1 mid $output $wn $wp]]
}

proc devices::mos {name type d g s w count {l ""}} {
    set model [expr {$type eq "n" ? [flint12t::get pull_down] : [flint12t::get pull_up]}]
    set bulk [expr {$type eq "n" ? "VNB" : "VPB"}]
    if {$l eq ""} {
        set l [flint12t::get l_min_um]
    }
    return [dict create name $name type $type model $model \
        d $d g $g s $s b $bulk w $w l $l nf $count]
}

# Return one device of a threshold cell from its {W L} size, in fingers
# no wider than the painter's limit
proc devices::sized {name type d g s size scale} {
    variable n_finger_max_um
    variable p_finger_max_um
    variable fold
    lassign $size width length
    set limit [expr {$type eq "n" ? $n_finger_max_um : $p_finger_max_um}]
    if {[dict exists $fold short] && $name in [dict get $fold short]} {
        set limit [expr {min($limit, [dict get $fold short_um])}]
    }
    set width [expr {$width * $scale}]
    lassign [fingers $width $limit] count finger
    if {[dict exists $fold even] && $name in [dict get $fold even] && $count % 2} {
        incr count
        set finger [share $width $count]
    }
    return [mos $name $type $d $g $s $finger $count $length]
}

# Return the devices of a threshold cell
# Every leg is drawn from one finger of the spec's width, so the currents of
# both networks follow their finger counts at every corner.
proc devices::threshold {cell} {
    variable tl
    variable inputs
    set weights [dict get $cell weights]
    set threshold [dict get $cell threshold]
    set finger [dict get $cell finger_um]
    set leg_l [format %.3f [expr {$finger / [dict get $tl leg_aspect]}]]
    set sum [tcl::mathop::+ {*}$weights]
    set result {}

    # clock buffer: CLK to clkn to clkd, which drives the footer and precharge
    lappend result {*}[stage_sized CK0 CLK clkn [dict get $tl clock_first]]
    lappend result {*}[stage_sized CK1 clkn clkd [dict get $tl clock_second]]

    # input legs on inl, 2 w fingers each
    foreach weight $weights pin [lrange $inputs 0 [llength $weights]-1] {
        lappend result [mos ML$pin n inl $pin tail $finger [expr {2 * $weight}] $leg_l]
    }

    # reference of 2T - 1 fingers with its gate on VPWR, and dummies gated
    # by VGND that bring inr to the finger count of inl
    lappend result [mos MREF n inr VPWR tail $finger [expr {2 * $threshold - 1}] $leg_l]
    set dummies [expr {2 * $sum - (2 * $threshold - 1)}]
    if {$dummies > 0} {
        lappend result [mos MDUM n inr VGND tail $finger $dummies $leg_l]
    }

    # footer, bridge and sense pair
    lappend result [sized MFOOT n tail clkd VGND [dict get $tl footer] 1]
    lappend result [sized MBRIDGE n inl VPWR inr [dict get $tl bridge] 1]
    lappend result [sized MPAIRL n sl sr inl [dict get $tl pair_n] 1]
    lappend result [sized MPAIRR n sr sl inr [dict get $tl pair_n] 1]
    lappend result [sized MLOADL p sl sr VPWR [dict get $tl pair_p] 1]
    lappend result [sized MLOADR p sr sl VPWR [dict get $tl pair_p] 1]

    # precharge of the sense and network nodes while CLK is low
    foreach net {sl sr} {
        lappend result [sized MPRE[string toupper $net] p $net clkd VPWR [dict get $tl precharge] 1]
    }
    foreach net {inl inr} {
        lappend result [sized MPRE[string toupper $net] p $net clkd VPWR [dict get $tl precharge_net] 1]
    }

    # equal capacitors on inl and inr, an nfet with its channel on VGND or
    # an hvt pfet with its gate on VGND, none at a width of 0
    foreach net {inl inr} {
        if {[lindex [dict get $tl cap_n] 0] > 0} {
            lappend result [sized MCAPN[string toupper $net] n VGND $net VGND [dict get $tl cap_n] 1]
        }
        if {[lindex [dict get $tl cap_p] 0] > 0} {
            lappend result [sized MCAPP[string toupper $net] p $net VGND $net [dict get $tl cap_p] 1]
        }
    }

    # equal sense inverters, so that both sense nodes carry the same load
    foreach {net out} {sl sb sr rb} {
        lappend result [sized MSN[string toupper $out] n $out $net VGND [dict get $tl sense_n] 1]
        lappend result [sized MSP[string toupper $out] p $out $net VPWR [dict get $tl sense_p] 1]
    }

    # NOR2 latch, set by sb and reset by rb
    foreach {out set hold stack} {lq rb lqb plq lqb sb lq plqb} {
        lappend result [sized MLN[string toupper $out]A n $out $set VGND [dict get $tl latch_n] 1]
        lappend result [sized MLN[string toupper $out]B n $out $hold VGND [dict get $tl latch_n] 1]
        lappend result [sized MLP[string toupper $out]A p $stack $set VPWR [dict get $tl latch_p] 1]
        lappend result [sized MLP[string toupper $out]B p $out $hold $stack [dict get $tl latch_p] 1]
    }

    # output driver from the latch's inverted side
    set drive [dict get $cell drive]
    lappend result {*}[stage O lqb Q [expr {$devices::inv_n_um * $drive}] [expr {$devices::inv_p_um * $drive}]]
    return $result
}

# Return an inverter stage of a threshold cell from its {Wn Wp} size
proc devices::stage_sized {index input output size} {
    lassign $size wn wp
    return [stage $index $input $output $wn $wp]
}

# Return the device list of a cell, one dict a finger group
proc devices::of {cell} {
    variable inv_n_um
    variable inv_p_um
    variable buf_n_um
    variable buf_p_um
    variable buf_first
    variable clkbuf_n_um
    variable clkbuf_p_um
    variable clkbuf_first

    set drive [dict get $cell drive]
    set result {}
    switch [dict get $cell kind] {
        inv {
            set result [stage 0 A Y [expr {$inv_n_um * $drive}] [expr {$inv_p_um * $drive}]]
        }
        buf {
            set result [buffer X [expr {$buf_n_um * $drive}] [expr {$buf_p_um * $drive}] $buf_first]
        }
        clkbuf {
            set result [buffer X [expr {$clkbuf_n_um * $drive}] [expr {$clkbuf_p_um * $drive}] $clkbuf_first]
        }
        tl {
            set result [threshold $cell]
        }
        tap - fill {}
        default { error "devices: no device list for kind [dict get $cell kind] yet ([dict get $cell cell])" }
    }

    # refuse fingers without a simulation model
    set least [flint12t::get nfet_model_min_um]
    foreach device $result {
        if {[dict get $device type] eq "n" && [dict get $device w] < $least - 1e-9} {
            error "devices: [dict get $cell cell] [dict get $device name] finger of [format %g [dict get $device w]] um is under the $least um least nfet width"
        }
    }
    check_names $cell $result
    return $result
}

# Refuse an inner net that folds to a port's name, because SPICE and netgen
# ignore case and would join the two
proc devices::check_names {cell devices} {
    set ports [lmap port [ports $cell] {string tolower [lindex $port 0]}]
    foreach device $devices {
        foreach terminal {d g s} {
            set net [dict get $device $terminal]
            if {[string tolower $net] in $ports && $net ni [lmap port [ports $cell] {lindex $port 0}]} {
                error "devices: [dict get $cell cell] inner net $net folds to a port's name"
            }
        }
    }
}
