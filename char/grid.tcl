# flint12t characterisation grids

source [file join [file dirname [file normalize [info script]]] .. gen devices.tcl]

namespace eval grid {
    # input slews, 20% to 80% in ns, geometric from the kit's first to its last,
    # with one more point in the last step
    # The kit's seven points are too few, because a light inverter's fall delay
    # bends too sharply between them to interpolate within 5%. Every other
    # point of the kit's index from 0.0531 ns on is kept.
    variable slews {0.01 0.0174497 0.0304492 0.0531329 0.0927154 0.161785 0.282311 0.492624 0.859614 1.13553 1.5}

    # least load, and the largest load of a drive-1 inverter, pF
    # 0.14 pF takes a drive-1 rising output to about 1.5 ns at tt, the input
    # slew limit, so that a cell at its largest load still drives a legal edge.
    variable least_load 0.0005
    variable unit_load 0.14
    variable points 7

    # grid indices of the point that the Verilog delays are read at
    variable reference {3 2}
}

# Return the strength of a cell's output stage in drive-1 inverters
proc grid::strength {cell output} {
    set n 0.0
    set p 0.0
    foreach device [devices::of $cell] {
        if {[dict get $device d] ne $output} {
            continue
        }
        set width [expr {[dict get $device w] * [dict get $device nf]}]
        if {[dict get $device type] eq "n"} {
            set n [expr {$n + $width}]
        } else {
            set p [expr {$p + $width}]
        }
    }
    if {$n == 0 || $p == 0} {
        error "grid: [dict get $cell cell] has no complementary stage on $output"
    }
    return [expr {min($n / $devices::inv_n_um, $p / $devices::inv_p_um)}]
}

# Return the load index of a cell, pF, geometric up to its largest load
proc grid::loads {cell output} {
    variable least_load
    variable unit_load
    variable points
    set largest [expr {$unit_load * [strength $cell $output]}]
    set ratio [expr {pow($largest / $least_load, 1.0 / ($points - 1))}]
    set result {}
    for {set index 0} {$index < $points} {incr index} {
        lappend result [format %.6g [expr {$least_load * pow($ratio, $index)}]]
    }
    return $result
}

# Refuse a point outside the grid
proc grid::check {slew load loads} {
    variable slews
    set tolerance 1e-9
    if {$slew < [lindex $slews 0] - $tolerance || $slew > [lindex $slews end] + $tolerance} {
        error "grid: input slew $slew ns is outside [lindex $slews 0] to [lindex $slews end] ns"
    }
    if {$load < [lindex $loads 0] - $tolerance || $load > [lindex $loads end] + $tolerance} {
        error "grid: load $load pF is outside [lindex $loads 0] to [lindex $loads end] pF"
    }
}

# Return the reference slew and load of a cell
proc grid::reference {cell output} {
    variable slews
    variable reference
    lassign $reference slew_index load_index
    return [list [lindex $slews $slew_index] [lindex [loads $cell $output] $load_index]]
}
