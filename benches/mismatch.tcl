# flint12t threshold cell mismatch bench

source [file join [file dirname [file normalize [info script]]] latch.tcl]

namespace eval mismatch {
    # the cell that drives every input pin
    variable driver flint12t__inv_1
}

# Return the cases of a cell at the decision
# Every minterm at sum T evaluates from a stored 0, and every minterm at
# T - 1 from a stored 1, so each must overturn the latch to be right.
proc mismatch::cases {weights threshold} {
    set result {}
    foreach sum [list $threshold [expr {$threshold - 1}]] stored {0 1} {
        foreach bits [tlbench::at_sum $weights $sum] {
            lappend result [dict create bits $bits stored $stored]
        }
    }
    return $result
}

# Print whether every case of each cell resolves, and the slowest CLK to Q
# delay in ps, which moves with each sample where the count does not. A
# cell with no right case has no delay, and its slowest figure is left out.
proc mismatch::report {verdicts} {
    dict for {name verdict} $verdicts {
        puts "resolves_$name = [dict get $verdict right]"
        set slowest [dict get $verdict slowest]
        if {$slowest eq ""} {
            puts stderr "mismatch: $name overturned no stored value, so it has no slowest delay"
        } else {
            puts "slowest_$name = [format %.2f $slowest]"
        }
    }
}

# Return the points of a PWL list, time and level pairs, with each level inverted about the supply
proc mismatch::inverted {points vdd} {
    if {[llength $points] % 2} {
        tlbench::fail "the PWL points '$points' are not time and level pairs"
    }
    set result {}
    foreach {time level} $points {
        if {![view::is_number $level]} {
            tlbench::fail "the PWL level '$level' is not a number"
        }
        lappend result $time [expr {$vdd - $level}]
    }
    return [join $result]
}

# Return a latch deck with every input pin driven by an inverter cell of its
# own from the ideal source, whose levels are inverted to keep the pin's
# level. A line that sets an input in any other form fails, so that no pin
# is left on an ideal source or at the wrong level.
proc mismatch::driven {deck netlist vdd} {
    variable driver
    set cells [tlbench::subckts $netlist]
    if {![dict exists $cells $driver]} {
        tlbench::fail "$netlist has no subcircuit $driver to drive the inputs"
    }
    set ports [dict get $cells $driver ports]
    set lines {}
    set sources 0
    foreach line [split $deck \n] {
        if {[regexp {^vin(\d+_[A-E]) (in\d+_[A-E]) 0 pwl\(([^)]*)\)$} $line -> pin node points]} {
            # define the driver before its first instance, since the deck includes no netlist
            if {$sources == 0} {
                lappend lines ".subckt $driver [join $ports]" {*}[dict get $cells $driver lines] ".ends $driver"
            }

            # move the source behind the driver
            lappend lines "vin$pin drive$pin 0 pwl([inverted $points $vdd])" \
                [tlbench::driver xdrive$pin $driver $ports drive$pin $node]
            incr sources
        } elseif {[regexp {^(alter @vin\d+_[A-E]\[pwl\] = \[ )(.*)( \])$} $line -> head points tail]} {
            # invert the levels of a case
            lappend lines "$head[inverted $points $vdd]$tail"
        } elseif {[regexp -nocase {\yvin\d} $line]} {
            tlbench::fail "cannot put a driver behind the input line '$line'"
        } else {
            lappend lines $line
        }
    }
    if {$sources == 0} {
        tlbench::fail "the deck has no input source to drive"
    }
    puts stderr "mismatch: $sources input pins driven by $driver"
    return [join $lines \n]
}

# Print whether every case of each cell resolves in this sample
if {[info script] eq $::argv0} {
    latch::main {mismatch::report [latch::run mismatch $argv mismatch::cases mismatch::driven]}
}
