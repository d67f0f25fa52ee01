# flint12t threshold cell logic bench

source [file join [file dirname [file normalize [info script]]] tl.tcl]

namespace eval latch {
    # Q within this fraction of the supply from a rail reads as that rail
    variable rail_fraction 0.1

    # Transient step, which ngspice also takes as its largest step. Against
    # 5 ps, 50 ps moved the flip offset of two tl5 minterms by at most 2% at
    # tt and 4% toward a flip at ss with the 0.5 ns edge, and runs five times
    # faster, which keeps a mismatch sample of four cells near 20 s.
    variable step 50p
}

# Return the value that a threshold cell latches for an input state
proc latch::function {weights threshold bits} {
    set sum 0
    foreach weight $weights bit $bits {
        incr sum [expr {$weight * $bit}]
    }
    return [expr {$sum >= $threshold ? 1 : 0}]
}

# Return every input state, each from both stored values
proc latch::every_state {weights} {
    set result {}
    foreach minterm [tlbench::minterms $weights] {
        foreach stored {0 1} {
            lappend result [dict create bits [dict get $minterm bits] stored $stored]
        }
    }
    return $result
}

# Return the input state of the store cycle that latches a value
# All inputs low give sum 0 < T, and all high give the full sum >= T.
proc latch::store_state {weights stored} {
    return [lrepeat [llength $weights] $stored]
}

# Return the level of Q as 1, 0, or "between" when it is near neither rail
# The bounds are rounded to the microvolt, because 0.9 times 1.6 V comes out
# a little above 1.44 V and would read a level printed as 1.44 as between.
proc latch::level {volts vdd} {
    variable rail_fraction
    set high [expr {round((1.0 - $rail_fraction) * $vdd * 1e6) / 1e6}]
    set low [expr {round($rail_fraction * $vdd * 1e6) / 1e6}]
    if {$volts >= $high} {
        return 1
    }
    if {$volts <= $low} {
        return 0
    }
    return between
}

# Return what is wrong with a case from the levels of Q after its store and
# its evaluation, as "state BITS stored S: Q X V after the store, Y V after
# evaluation, WHAT", or nothing when the case is right
# The store is judged first, so a wrong store is never read as a right evaluation.
proc latch::wrong_case {weights threshold case after_store after_evaluation vdd} {
    set bits [dict get $case bits]
    set stored [dict get $case stored]
    set f [function $weights $threshold $bits]
    set held [level $after_store $vdd]
    set latched [level $after_evaluation $vdd]
    if {$held ne $stored} {
        set what "the store did not hold $stored"
    } elseif {$latched eq "between"} {
        set what "Q between the rails, f is $f"
    } elseif {$latched != $f} {
        set what "Q latched $latched, f is $f"
    } else {
        return ""
    }
    return [format "state %s stored %d: Q %s V after the store, %s V after evaluation, %s" \
        [join $bits {}] $stored [volts $after_store] [volts $after_evaluation] $what]
}

# Return a level in V to the mV, without a sign on a level that rounds to 0
proc latch::volts {value} {
    return [format %.3f [expr {abs($value) < 0.0005 ? 0.0 : $value}]]
}

# Return the control lines that run every case of every cell, two cycles a case
# Cell i takes its case j in the transient j, so one transient serves every
# cell. A cell out of cases keeps its last inputs and is not measured.
proc latch::controls {cells vdd slew_ns} {
    variable step
    set timing [tlbench::cycles $slew_ns]
    set switch [dict get $timing switch]
    set second [dict get $timing second]
    set half [expr {$vdd / 2.0}]
    set lines [list [tlbench::clock [dict get $timing clock] $vdd]]
    set runs [tcl::mathfunc::max {*}[lmap cell $cells {llength [dict get $cell cases]}]]
    for {set j 0} {$j < $runs} {incr j} {
        set index 0
        set measures {}
        foreach cell $cells {
            incr index
            set cases [dict get $cell cases]
            if {$j >= [llength $cases]} {
                continue
            }
            # switch the inputs from the store state to the case while CLK is low
            set weights [dict get $cell weights]
            set case [lindex $cases $j]
            set before [tlbench::levels [store_state $weights [dict get $case stored]] $vdd]
            set after [tlbench::levels [dict get $case bits] $vdd]
            lappend lines {*}[tlbench::inputs $index $weights $before $after $switch]

            # time Q only when it moved, so that a held Q fails no measurement
            lappend measures \
                "meas tran store_$index find v(q$index) at=$second" \
                "echo \"figure store_${index}_$j = \$&store_$index\"" \
                "meas tran eval_$index find v(q$index) at=[dict get $timing sample]" \
                "echo \"figure eval_${index}_$j = \$&eval_$index\"" \
                "if abs(eval_$index - store_$index) > $half" \
                "meas tran cross_$index when v(q$index)=$half cross=1 td=$second" \
                "echo \"figure cross_${index}_$j = \$&cross_$index\"" \
                "end"
        }
        lappend lines "tran $step [dict get $timing stop]" {*}$measures "destroy all"
    }
    return $lines
}

# Return the time in s at which the evaluation edge of CLK is halfway
proc latch::edge {slew_ns} {
    set timing [tlbench::cycles $slew_ns]
    return [expr {[dict get $timing second] + [dict get $timing ramp] / 2.0}]
}

# Return the deck that runs every case of every cell
proc latch::deck {header netlist cells vdd slew_ns} {
    set names [lmap cell $cells {dict get $cell name}]
    return [join [list "* flint12t two-cycle latch cases" \
        [tlbench::circuit $header $netlist $names $vdd] \
        ".control" {*}[controls $cells $vdd $slew_ns] ".endc" ".end"] \n]
}

# Return, for every cell, its wrong cases and the slowest CLK to Q delay
# of its right cases that overturned the stored value, in ps, or nothing
# when none did. A wrong case reads "state BITS stored S: Q X V after the
# store, Y V after evaluation, WHAT". A missing or unexpected figure fails.
proc latch::judge {cells figures vdd edge} {
    set expected 0
    set result {}
    set index 0
    foreach cell $cells {
        incr index
        set wrong {}
        set delays {}
        set j 0
        foreach case [dict get $cell cases] {
            # read Q, and its crossing where it moved
            set after_store [tlbench::figure $figures store_${index}_$j]
            set after_evaluation [tlbench::figure $figures eval_${index}_$j]
            incr expected 2
            set delay ""
            if {abs($after_evaluation - $after_store) > $vdd / 2.0} {
                set delay [expr {([tlbench::figure $figures cross_${index}_$j] - $edge) * 1e12}]
                incr expected
            }
            incr j

            # judge the case, and keep the delay of a right one
            set line [wrong_case [dict get $cell weights] [dict get $cell threshold] $case \
                $after_store $after_evaluation $vdd]
            if {$line ne ""} {
                lappend wrong $line
            } elseif {$delay ne ""} {
                lappend delays $delay
            }
        }

        # pick the slowest right case
        set slowest [expr {[llength $delays] ? [tcl::mathfunc::max {*}$delays] : ""}]
        lappend result [dict create wrong $wrong slowest $slowest]
    }

    # refuse figures that no case asked for
    if {[dict size $figures] != $expected} {
        tlbench::fail "the run printed [dict size $figures] figures for $expected measurements"
    }
    return $result
}

# Return a cell's name without the library prefix
proc latch::short {name} {
    return [regsub {^flint12t__} $name {}]
}

# Return the cells of a run, each with its weights, threshold and cases
proc latch::cells {names cases_of} {
    if {[llength $names] == 0} {
        tlbench::fail "no cells given"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        tlbench::fail "a cell is given twice"
    }
    set result {}
    foreach name $names {
        set entry [tlbench::cell $name]
        set weights [dict get $entry weights]
        set threshold [dict get $entry threshold]
        lappend result [dict create name $name weights $weights threshold $threshold \
            cases [{*}$cases_of $weights $threshold]]
    }
    return $result
}

# Return the verdict of every cell from the text of a run, as short name ->
# right (1 when every case is right, else 0), wrong cases and slowest delay
proc latch::verdicts {cells text vdd edge} {
    set result {}
    foreach cell $cells verdict [judge $cells [tlbench::figures $text] $vdd $edge] {
        set wrong [dict get $verdict wrong]
        dict set result [short [dict get $cell name]] [dict create \
            right [expr {[llength $wrong] == 0 ? 1 : 0}] wrong $wrong slowest [dict get $verdict slowest]]
    }
    return $result
}

# Run the cases of every cell in one ngspice run, list every wrong case on
# stderr and return the verdicts. A rewrite command, given the deck, the
# netlist and the supply, returns the deck to run in its place.
proc latch::run {bench names cases_of {rewrite {}}} {
    # read the settings and the cells
    set header [tlbench::setting header ""]
    set netlist [tlbench::setting netlist ""]
    set folder [tlbench::setting dir [file join $tlbench::root build $bench]]
    set vdd [tlbench::number vdd 1.8]
    set slew_ns [tlbench::number clk_slew_ns 0.01]
    set cells [cells $names $cases_of]

    # simulate every case in one ngspice run
    set count [tcl::mathop::+ {*}[lmap cell $cells {llength [dict get $cell cases]}]]
    puts stderr "$bench: $count cases of [llength $cells] cells at [expr {$slew_ns}] ns CLK slew and $vdd V"
    set started [clock milliseconds]
    set deck [deck $header $netlist $cells $vdd $slew_ns]
    if {[llength $rewrite]} {
        set deck [{*}$rewrite $deck $netlist $vdd]
    }
    set text [tlbench::simulate $folder $deck]
    puts stderr "$bench: ngspice took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    # judge every case and list the wrong ones
    set result [verdicts $cells $text $vdd [edge $slew_ns]]
    foreach cell $cells {
        set name [short [dict get $cell name]]
        set wrong [dict get $result $name wrong]
        foreach line $wrong {
            puts stderr "$bench: $name wrong, $line"
        }
        puts stderr "$bench: $name has [llength $wrong] wrong of [llength [dict get $cell cases]] cases"
    }
    return $result
}

# Run a bench script's main proc, and exit 1 with its message on failure
proc latch::main {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr $message
        exit 1
    }
}

# Print whether every case of each cell latches f
if {[info script] eq $::argv0} {
    latch::main {
        dict for {name verdict} [latch::run latch $argv {apply {{weights threshold} {latch::every_state $weights}}}] {
            puts "latches_$name = [dict get $verdict right]"
        }
    }
}
