# flint12t threshold characteriser tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root char tl.tcl]

set library [spec::load [file join $root specs flint12t.cells]]
set t111 [spec::cell $library tl3_111t2_1]
set t211 [spec::cell $library tl3_211t3_1]
set tt tt_025C_1v80

tcltest::testConstraint built [file isfile [file join $root build views lib flint12t__$tt.lib]]

# read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# return the message of a command that must fail
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# return search results with one value for every slew position
proc searched_results {entries} {
    set results [dict create]
    foreach {id value} $entries {
        foreach position {1 2 3} {
            dict set results ${id}_$position [dict create value [expr {$value * 1e-9}] \
                safe_ok 1 fail_ok 0 stores 0 delay 5e-10]
        }
    }
    return $results
}

# return one constraint of a table
proc constraint {table kind pin edge} {
    return [format %.4f [dict get $table [list $kind $pin $edge 1]]]
}

# Function and moves
test products-111 {tl3_111t2_1 is the majority of three} -body {
    tlchar::products $t111
} -result {(A&B)|(A&C)|(B&C)}

test products-211 {tl3_211t3_1 needs A and one other} -body {
    tlchar::products $t211
} -result {(A&B)|(A&C)}

test when-leakage {a leakage condition names CLK, Q and every input} -body {
    tlchar::when $t111 {1 0 1} CLK !Q
} -result {CLK&!Q&A&!B&C}

test move-edges {a move names each pin that moved with its edge} -body {
    dict get [tlchar::move $t111 {0 0 1} {1 1 0}] moved
} -result {A rise B rise C fall}

test move-pushing {only the pins whose edge pushes f toward its new value bound the move} -body {
    dict get [tlchar::move $t111 {0 1 1} {1 0 0}] pushing
} -result {B fall C fall}

test move-refused {a side state in which the input does not decide f is refused} -body {
    refusal {tlchar::move $t111 {0 0 1} {0 1 0}}
} -match glob -result {*leaves f at 0, so it sensitises no input}

test move-refused-high {a move between two minterms at f = 1 is refused} -body {
    refusal {tlchar::move $t211 {1 1 0} {1 0 1}}
} -match glob -result {*sensitises no input}

test move-width {a move with a bit too few is refused} -body {
    refusal {tlchar::move $t111 {0 1} {1 1 0}}
} -match glob -result {*needs 3 bits a side*}

test moves-count {every ordered pair across T is a move} -body {
    list [llength [tlchar::moves $t111]] [llength [tlchar::moves $t211]]
} -result {32 30}

# DC crossings
test crossing-interpolated {the crossing lies where the current changes sign} -body {
    format %.4f [tlchar::crossing {0 0.5 1} {-1 -0.5 1}]
} -result 0.6667

test crossing-falling {a current that falls through zero crosses too} -body {
    format %.4f [tlchar::crossing {0 0.5 1} {2 1 -1}]
} -result 0.7500

test crossing-none {a current that keeps its sign fails} -body {
    refusal {tlchar::crossing {0 0.5 1} {-1 -0.5 -0.1}}
} -match glob -result {*keeps its sign*}

test crossing-zero-start {a current of zero at the start fails} -body {
    refusal {tlchar::crossing {0 0.5 1} {0 1 2}}
} -match glob -result {*zero where the move starts}

test crossing-lengths {points and values of unequal count fail} -body {
    refusal {tlchar::crossing {0 0.5 1} {-1 1}}
} -match glob -result {*as many values*}

# Ranking of the moves
proc crossings_with {cell changes} {
    set result [dict create]
    foreach move [tlchar::moves $cell] {
        dict set result [tlchar::move_name $move] 0.5
    }
    return [dict merge $result $changes]
}

test picks-latest-setup {setup takes the latest-crossing move of several inputs, in both orders} -setup {
    set saved $tlchar::moves_searched
    set tlchar::moves_searched 1
} -body {
    set first [tlchar::picks $t111 [crossings_with $t111 {000_101 0.9 000_110 0.8}] setup A rise]
    set second [tlchar::picks $t111 [crossings_with $t111 {000_101 0.8 000_110 0.9}] setup A rise]
    list [lindex $first 1] [lindex $second 1]
} -cleanup {
    set tlchar::moves_searched $saved
} -result {000_101 000_110}

test picks-earliest-hold {hold takes the earliest-crossing move, in both orders} -setup {
    set saved $tlchar::moves_searched
    set tlchar::moves_searched 1
} -body {
    set first [tlchar::picks $t111 [crossings_with $t111 {100_111 0.1 010_111 0.2}] hold C rise]
    set second [tlchar::picks $t111 [crossings_with $t111 {100_111 0.2 010_111 0.1}] hold C rise]
    list [lindex $first 1] [lindex $second 1]
} -cleanup {
    set tlchar::moves_searched $saved
} -result {100_111 010_111}

test picks-three {three moves of several inputs are kept beside the single one} -body {
    llength [tlchar::picks $t111 [crossings_with $t111 {}] setup A rise]
} -result 4

test searches-unique {a move picked for two pins is searched once} -body {
    set chosen [tlchar::searches $t111 [crossings_with $t111 {000_110 0.9}]]
    llength [lsearch -all -exact $chosen {setup 000_110}]
} -result 1

test searches-single {every pin and edge keeps its latest single-input move} -body {
    set chosen [tlchar::searches $t111 [crossings_with $t111 {001_101 0.7 010_110 0.6}]]
    list [expr {{setup 001_101} in $chosen}] [expr {{setup 010_110} in $chosen}]
} -result {1 0}

test searches-missing {a move with no crossing fails} -body {
    refusal {tlchar::searches $t111 [dict remove [crossings_with $t111 {}] 000_110]}
} -match glob -result {*no crossing for the move 000_110*}

# Screened clk-to-Q arcs
test arcs-order {the slowest and fastest minterms are picked with unequal delays in both orders} -body {
    set delays {000 0.8 001 0.9 010 0.85 011 0.7 100 0.88 101 0.72 110 0.71 111 0.6}
    set first [tlchar::arcs $t111 $delays]
    set second [tlchar::arcs $t111 [dict merge $delays {001 0.85 010 0.9 011 0.72 101 0.7}]]
    list [dict get $first rise_slow] [dict get $first fall_slow] [dict get $first rise_fast] [dict get $first fall_fast] \
        [dict get $second rise_slow] [dict get $second fall_slow]
} -result {101 001 111 000 011 010}

test arcs-missing {a minterm without a screened delay fails} -body {
    refusal {tlchar::arcs $t111 {000 0.8 001 0.9}}
} -match glob -result {*no screened delay for minterm*}

# Pulse screening
test sampled-delay {the sampled crossing is interpolated} -body {
    format %.3f [tlchar::sampled_delay {0.2 0.4 0.6} {0 0.4 1.4} 1 1.8]
} -result 0.500

test sampled-delay-falling {a falling Q crosses below half} -body {
    format %.3f [tlchar::sampled_delay {0.2 0.4} {1.8 0} 0 1.8]
} -result 0.300

test sampled-delay-never {a Q that never passes half is infinitely slow} -body {
    tlchar::sampled_delay {0.2 0.4} {0 0.5} 1 1.8
} -result Inf

test sampled-delay-lengths {levels and times of unequal count fail} -body {
    refusal {tlchar::sampled_delay {0.2 0.4} {0} 1 1.8}
} -match glob -result {*as many levels as times*}

test pulse-pairs-order {the slowest pair of each sense is picked in both orders} -body {
    set first [tlchar::pulse_pairs $t111 {000_011 0.5 001_011 0.7 011_001 Inf 111_001 0.6}]
    set second [tlchar::pulse_pairs $t111 {000_011 0.7 001_011 0.5 011_001 0.6 111_001 Inf}]
    list [dict get $first low_1] [dict get $first low_0] [dict get $second low_1] [dict get $second low_0]
} -result {001_011 011_001 000_011 111_001}

test screened-pairs {pairs end at T or T - 1 after the opposite result} -body {
    set pairs [tlchar::screened_pairs $t211]
    list [llength $pairs] [expr {{{0 0 0} {1 0 1}} in $pairs}] [expr {{{0 0 0} {1 1 1}} in $pairs}]
} -result {16 1 0}

# Constraint tables
proc full_searches {cell extra} {
    set searches {}
    set entries {}
    foreach kind {setup hold} {
        foreach move [tlchar::moves $cell] {
            if {[dict size [dict get $move moved]] == 1} {
                lappend searches [list $kind [tlchar::move_name $move]]
                lappend entries ${kind}_[tlchar::move_name $move] 0.1
            }
        }
    }
    foreach {search value} $extra {
        lappend searches $search
        lappend entries [join $search _] $value
    }
    return [list $searches [searched_results $entries]]
}

test constraint-longest {the two-input setup is written into both pins that moved, in either order} -body {
    lassign [full_searches $t111 {{setup 000_101} 0.25}] searches results
    set first [tlchar::constraint_tables $t111 $searches $results]
    set second [tlchar::constraint_tables $t111 [lreverse $searches] $results]
    list [constraint $first setup A rise] [constraint $first setup C rise] [constraint $first setup B rise] \
        [constraint $second setup A rise] [constraint $second setup C rise]
} -result {0.2500 0.2500 0.1000 0.2500 0.2500}

test constraint-against {a move is not written for a pin that moved against the new value} -body {
    lassign [full_searches $t111 {{hold 011_100} 0.7}] searches results
    set table [tlchar::constraint_tables $t111 $searches $results]
    list [constraint $table hold A rise] [constraint $table hold B fall] [constraint $table hold C fall]
} -result {0.1000 0.7000 0.7000}

test constraint-single-longer {a single-input setup longer than the two-input one is kept} -body {
    lassign [full_searches $t111 {{setup 000_101} 0.05}] searches results
    constraint [tlchar::constraint_tables $t111 $searches $results] setup A rise
} -result 0.1000

test constraint-unsettled {a search whose first cycle stored the wrong value fails} -body {
    lassign [full_searches $t111 {}] searches results
    dict set results setup_001_101_2 stores 1
    refusal {tlchar::constraint_tables $t111 $searches $results}
} -match glob -result {*setup_001_101_2: the first cycle did not store its value}

test constraint-bracket {a setup that works at the failing end fails} -body {
    lassign [full_searches $t111 {}] searches results
    dict set results hold_010_110_3 fail_ok 1
    refusal {tlchar::constraint_tables $t111 $searches $results}
} -match glob -result {*hold_010_110_3: the cell works even at the failing end*}

test constraint-safe {a search that fails at its safe end fails} -body {
    lassign [full_searches $t111 {}] searches results
    dict set results setup_001_101_1 safe_ok 0
    refusal {tlchar::constraint_tables $t111 $searches $results}
} -match glob -result {*fails even at the safe end*}

test constraint-missing {a missing search result fails} -body {
    lassign [full_searches $t111 {}] searches results
    refusal {tlchar::constraint_tables $t111 $searches [dict remove $results setup_001_101_3]}
} -match glob -result {*no result setup_001_101_3}

# Width tables
test widths-longest {the longer width of two pairs is written, in both orders} -body {
    set results [searched_results {high_000_110 0.3 high_111_010 0.4 low_000_011 0.7 low_011_001 0.6}]
    set first [tlchar::width_tables {high 000_110 high 111_010 low 000_011 low 011_001} $results]
    set second [tlchar::width_tables {high 111_010 high 000_110 low 011_001 low 000_011} $results]
    list [format %.2f [dict get $first {high 1}]] [format %.2f [dict get $first {low 2}]] \
        [format %.2f [dict get $second {high 1}]] [format %.2f [dict get $second {low 2}]]
} -result {0.40 0.70 0.40 0.70}

test widths-short-end {a width that works at the short end is the CLK ramp} -body {
    set results [searched_results {high_000_110 0.3 low_000_011 0.7}]
    dict set results high_000_110_3 fail_ok 1
    format %.4f [dict get [tlchar::width_tables {high 000_110 low 000_011} $results] {high 3}]
} -result [format %.4f [expr {1.5 / 0.6 + 0.001}]]

# Deck lines
test cycle-quiet {a cycle in which Q stands measures energy but no clk-to-Q} -body {
    set lines [tlchar::cycle_lines clock_1 $t111 {{0 0 0} {0 0 0} {1 1 1} {1 1 1}} 0.01 0.0005 1.8]
    list [llength [lsearch -all -glob $lines "meas tran c1 *"]] [llength [lsearch -all -glob $lines "meas tran c2 *"]] \
        [llength [lsearch -all -glob $lines "meas tran c3 *"]] [llength [lsearch -all -glob $lines "meas tran supply_low3 *"]]
} -result {0 1 0 1}

test trial-backwards {a trial whose CLK would run backwards at an end of its bracket fails} -body {
    set plan [tlchar::trial $t111 high 1.5 {0 0 0} {1 1 0}]
    refusal {tlchar::check_trial [dict replace $plan fail_end 0.5]}
} -match glob -result {*CLK goes back in time at x = 0.5 ns}

test trial-expected {a setup trial stores the first minterm's value and expects the second's} -body {
    set plan [tlchar::trial $t211 setup 0.5 {0 1 1} {1 0 1}]
    list [dict get $plan stored] [dict get $plan expected]
} -result {0 1}

test trial-hold-expected {a hold trial keeps the first minterm's value} -body {
    set plan [tlchar::trial $t211 hold 0.5 {1 0 1} {0 1 1}]
    list [dict get $plan stored] [dict get $plan expected]
} -result {0 1}

# Whole figures of a cell from made-up results
proc made_up {cell} {
    lassign [full_searches $cell {}] searches results
    set screen [dict create searches $searches widths {high 000_110 low 000_110}]
    set results [dict merge $results [searched_results {high_000_110 0.4 low_000_110 0.7}]]
    for {set index 1} {$index <= 49} {incr index} {
        foreach pace {slow fast} {
            dict set results table_${index}_$pace [dict create high 3.0 low 2.5 \
                energy_high1 2.4e-13 energy_low1 3.2e-13 delay1 7e-10 slew1 4e-11 end1 1.8 \
                energy_high2 2.3e-13 energy_low2 3.1e-13 delay2 8.8e-10 slew2 5e-11 end2 0.0]
        }
    }
    for {set index 1} {$index <= 7} {incr index} {
        dict set results clock_$index [dict create high 3.0 low 2.5 energy_high1 2e-13 energy_low1 3e-13 \
            energy_high2 2.3e-13 energy_low2 3e-13 energy_high3 2e-13 energy_low3 3e-13]
    }
    foreach pin {A B C CLK} {
        dict set results capacitance_$pin [dict create rise -6e-15 fall 6e-15]
    }
    set leakage [dict create]
    foreach stored {0 1} {
        foreach bits [tlchar::minterms $cell] {
            dict set leakage leakage_[tlchar::word $bits]_$stored [dict create power 2.7e-11 q [expr {$stored ? 1.8 : 0.0}]]
        }
    }
    return [list $screen $results $leakage]
}

test figures-made-up {made-up results give the Liberty figures} -body {
    lassign [made_up $t111] screen results leakage
    set figures [tlchar::figures $t111 $tt $screen $results $leakage]
    list [llength [dict get $figures leakage]] [format %.4f [dict get $figures capacitance A rise]] \
        [format %.3f [lindex [dict get $figures tables] [expr {[lsearch [dict get $figures tables] cell_rise_slow] + 1}] 0]]
} -result {16 0.0033 0.700}

test figures-end-inside {a Q that ends 1.9% of VDD short of its rail is kept} -body {
    lassign [made_up $t111] screen results leakage
    dict set results table_5_slow end1 [expr {1.8 * (1 - 0.019)}]
    dict exists [tlchar::figures $t111 $tt $screen $results $leakage] tables
} -result 1

test figures-end-outside {a Q that ends 2.1% of VDD short of its rail fails} -body {
    lassign [made_up $t111] screen results leakage
    dict set results table_5_slow end1 [expr {1.8 * (1 - 0.021)}]
    refusal {tlchar::figures $t111 $tt $screen $results $leakage}
} -match glob -result {*table_5_slow: Q ends cycle 1 at*}

test figures-lost-state {an operating point that lost its stored value fails} -body {
    lassign [made_up $t111] screen results leakage
    dict set leakage leakage_011_1 q [expr {1.8 * 0.89}]
    refusal {tlchar::figures $t111 $tt $screen $results $leakage}
} -match glob -result {*leakage_011_1: Q sits at*lost the stored value}

test figures-kept-state {a stored 1 at 91% of VDD is kept} -body {
    lassign [made_up $t111] screen results leakage
    dict set leakage leakage_011_1 q [expr {1.8 * 0.91}]
    dict exists [tlchar::figures $t111 $tt $screen $results $leakage] tables
} -result 1

test figures-negative-leakage {a leakage of zero or less fails} -body {
    lassign [made_up $t111] screen results leakage
    dict set leakage leakage_000_0 power -1e-15
    refusal {tlchar::figures $t111 $tt $screen $results $leakage}
} -match glob -result {*leakage_000_0: the leakage is*}

test figures-missing-delay {a table point without its clk-to-Q fails} -body {
    lassign [made_up $t111] screen results leakage
    dict unset results table_12_fast delay2
    refusal {tlchar::figures $t111 $tt $screen $results $leakage}
} -match glob -result {*result table_12_fast has no delay2}

# Printed results
test results-read {a result line gives its fields} -body {
    dict get [tlchar::results "junk\nresult a value=1.5e-10 ok=1\n"] a
} -result {value 1.5e-10 ok 1.0}

test results-garbled {a garbled field fails} -body {
    refusal {tlchar::results "result a value=1.5e-1x\n"}
} -match glob -result {*unreadable field 'value=1.5e-1x'}

test results-twice {a result printed twice fails} -body {
    refusal {tlchar::results "result a value=1\nresult a value=2\n"}
} -match glob -result {*printed twice}

test results-error {an ngspice error line fails} -body {
    refusal {tlchar::results "Error: no such vector late\nresult a value=1\n"}
} -match glob -result {char: ngspice: Error*}

test results-failed-measure {a failed measurement fails} -body {
    refusal {tlchar::results "meas tran crossed failed!\n"}
} -match glob -result {char: ngspice:*failed!}

test figure-missing {a missing figure fails} -body {
    refusal {tlchar::figure [dict create a {value 1}] a delay}
} -result {char: result a has no delay}

# Written files
test sweep-missing {a missing DC sweep fails} -body {
    refusal {tlchar::read_sweep [file join $cases no_such_sweep.txt] $t111 1.8}
} -match glob -result {*no DC sweep*}

test sweep-garbled {a garbled DC sweep fails} -body {
    refusal {tlchar::read_sweep [file join $cases tl_char_sweep_garbled.txt] $t111 1.8}
} -match glob -result {*holds 'x1' under move_000_011}

test sweep-short-row {a row short of its names fails} -body {
    refusal {tlchar::read_sweep [file join $cases tl_char_sweep_short.txt] $t111 1.8}
} -match glob -result {*a row of 2 values under 3 names}

test screen-missing {a missing screening fails} -body {
    refusal {tlchar::read_screen [file join $cases no_such_screen.txt]}
} -match glob -result {*no screening*}

test screen-no-widths {a screening without widths fails} -body {
    refusal {tlchar::read_screen [file join $cases tl_char_screen_no_widths.txt]}
} -match glob -result {*has no widths}

# Least CLK width bench
source [file join $root benches widths.tcl]

test widths-read {the bench reads both least widths of a cell} -body {
    set widths [widths::liberty [file join $cases verilog_tl.lib] flint12t__tl3_111t2_1]
    list [dict get $widths high] [dict get $widths low]
} -result {{{0.01 0.5 1.5} {0.18 0.29 0.55}} {{0.01 0.5 1.5} {0.22 0.33 0.6}}}

test widths-missing-cell {a Liberty without the cell fails} -body {
    refusal {widths::liberty [file join $cases verilog_tl.lib] flint12t__tl3_211t3_1}
} -match glob -result {*has no cell flint12t__tl3_211t3_1}

test widths-missing-file {a missing Liberty fails} -body {
    refusal {widths::liberty [file join $cases no_such.lib] flint12t__tl3_111t2_1}
} -match glob -result {*no Liberty*}

test widths-garbled {a garbled width fails} -setup {
    set path [file join [tcltest::temporaryDirectory] widths_garbled.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map {0.2900000000 0.29x0000000} [slurp [file join $cases verilog_tl.lib]]]
    close $channel
} -body {
    refusal {widths::liberty $path flint12t__tl3_111t2_1}
} -cleanup {
    file delete $path
} -match glob -result {*least CLK width rise_constraint values: '0.29x0000000' is not a number}

test widths-missing-width {a cell without its least CLK width fails} -setup {
    set path [file join [tcltest::temporaryDirectory] widths_none.lib]
    set channel [open $path w]
    puts -nonewline $channel [string map {min_pulse_width max_pulse_width} [slurp [file join $cases verilog_tl.lib]]]
    close $channel
} -body {
    refusal {widths::liberty $path flint12t__tl3_111t2_1}
} -cleanup {
    file delete $path
} -match glob -result {*has no min_pulse_width timing*}

test widths-below {one step below is the search's resolution, never under the ramp} -body {
    list [format %.5f [widths::below low 0.01 0.7]] [format %.5f [widths::below high 1.5 2.52]]
} -result [list [format %.5f [expr {0.7 - 1.999 / 64}]] [format %.5f [expr {1.5 / 0.6 + 0.001}]]]

# Screened crossings against a square-law hand calculation: with a
# threshold of 0.5 V one of two fingers needs a gate at 0.5 + 1.3 / sqrt(2) V
# and two legs at 75% need 0.5 + 1.3 sqrt(0.75) V, 0.788 and 0.903 of 1.8 V
tcltest::testConstraint screened [file isfile [file join $root build char $tt tl3_111t2_1 screen.txt]]

test crossing-hand {one input at half a leg and two at 75% cross where the square law puts them} -constraints screened -body {
    set crossings [dict get [tlchar::read_screen [file join $root build char $tt tl3_111t2_1 screen.txt]] crossings]
    set single [dict get $crossings 001_011]
    set double [dict get $crossings 000_011]
    list [expr {abs($single - 0.788) < 0.03}] [expr {abs($double - 0.903) < 0.03}] [expr {$double > $single}]
} -result {1 1 1}

# Built Liberty
proc cell_group {name} {
    set text [slurp [file join $::root build views lib flint12t__$::tt.lib]]
    set start [string first "cell (\"flint12t__$name\")" $text]
    if {$start < 0} {
        error "no cell flint12t__$name in the tt Liberty"
    }
    set end [string first "\n    cell (" $text $start]
    return [string range $text $start [expr {$end < 0 ? "end" : $end}]]
}

foreach name {tl3_111t2_1 tl3_211t3_1} {
    test leakage-states-$name "$name holds 2^n x 2 leakage states, each once" -constraints built -body {
        set conditions [regexp -all -inline {when : "(CLK&!?Q&[^"]*)";} [cell_group $name]]
        set whens [lmap {whole when} $conditions {set when}]
        list [llength $whens] [llength [lsort -unique $whens]]
    } -result {16 16}

    test constraints-$name "$name has setup and hold on every input and both CLK widths" -constraints built -body {
        set group [cell_group $name]
        list [llength [regexp -all -inline {timing_type : "setup_rising"} $group]] \
            [llength [regexp -all -inline {timing_type : "hold_rising"} $group]] \
            [llength [regexp -all -inline {timing_type : "min_pulse_width"} $group]] \
            [llength [regexp -all -inline {timing_type : "rising_edge"} $group]]
    } -result {3 3 1 4}
}

# count failures first, since cleanupTests resets the counts
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
