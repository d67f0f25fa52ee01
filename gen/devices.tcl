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
    variable n_finger_max_um 1.00
    variable p_finger_max_um 1.34
}

# Return the ports of a cell as {name direction use} in the kit's order
proc devices::ports {cell} {
    switch [dict get $cell kind] {
        inv  { set signals {{A input signal} {Y output signal}} }
        buf - clkbuf { set signals {{A input signal} {X output signal}} }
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
