# flint12t threshold cell mismatch bench

source [file join [file dirname [file normalize [info script]]] latch.tcl]

namespace eval mismatch {}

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

# Print whether every case of each cell resolves in this sample
if {[info script] eq $::argv0} {
    latch::main {mismatch::report [latch::run mismatch $argv mismatch::cases]}
}
