# flint12t device list

source [file join [file dirname [file normalize [info script]]] .. template flint12t.tcl]

namespace eval devices {
    # inverter sizes at drive 1, um
    variable inv_n_um 0.65
    variable inv_p_um 1.00

    # largest finger the painter places in each half row
    variable n_finger_max_um 1.00
    variable p_finger_max_um 1.30
}

# Return the ports of a cell as {name direction use} in the kit's order
proc devices::ports {cell} {
    switch [dict get $cell kind] {
        inv  { set signals {{A input signal} {Y output signal}} }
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
    set finger [format %.3f [expr {ceil($width / $count / 0.005 - 1e-6) * 0.005}]]
    return [list $count $finger]
}

proc devices::mos {name type d g s w count} {
    set model [expr {$type eq "n" ? [flint12t::get pull_down] : [flint12t::get pull_up]}]
    set bulk [expr {$type eq "n" ? "VNB" : "VPB"}]
    return [dict create name $name type $type model $model \
        d $d g $g s $s b $bulk w $w l [flint12t::get l_min_um] nf $count]
}

# Return the device list of a cell, one dict a finger group
proc devices::of {cell} {
    variable inv_n_um
    variable inv_p_um
    variable n_finger_max_um
    variable p_finger_max_um

    set drive [dict get $cell drive]
    set result {}
    switch [dict get $cell kind] {
        inv {
            lassign [fingers [expr {$inv_n_um * $drive}] $n_finger_max_um] nn wn
            lassign [fingers [expr {$inv_p_um * $drive}] $p_finger_max_um] np wp
            lappend result [mos MN0 n Y A VGND $wn $nn] [mos MP0 p Y A VPWR $wp $np]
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
    return $result
}
