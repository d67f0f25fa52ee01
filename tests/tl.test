# flint12t threshold bench core and flip bench tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches flip.tcl]

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set tl211 [tlbench::cell flint12t__tl3_211t3_1]
set tl111 [tlbench::cell flint12t__tl3_111t2_1]

# return a test case's path
proc case {name} {
    return [file join $::cases $name]
}

# instrumentation
test instrument-swapped-reference {reference devices are found by topology, drain and source either way round} -body {
    set cells [tlbench::subckts [case tl_extracted.spice]]
    set text [tlbench::instrument flint12t__tl3_111t2_1 [dict get $cells flint12t__tl3_111t2_1 ports] \
        [dict get $cells flint12t__tl3_111t2_1 lines] 1.8]
    lmap line [split $text \n] {
        expr {[regexp {^(X1|X2|X3|vsense|\.subckt) } $line] ? [lrange [split $line] 0 4] : [continue]}
    }
} -result {{.subckt flint12t__tl3_111t2_1 A B C} {X1 tailref VPWR inr VNB} {X2 inr VPWR tailref VNB} {X3 inl VPWR inr VNB} {vsense tailref tail 0}}

test instrument-driven-reference {a reference gated by gR, as the buffered study point draws it, is found} -body {
    set cells [tlbench::subckts [case tl_extracted.spice]]
    set lines [lmap line [dict get $cells flint12t__tl3_111t2_1 lines] {
        expr {[regexp {^X[12] } $line] ? [string map {{ VPWR } { gR }} $line] : $line}
    }]
    set text [tlbench::instrument flint12t__tl3_111t2_1 [dict get $cells flint12t__tl3_111t2_1 ports] $lines 1.8]
    lmap line [split $text \n] {
        expr {[regexp {^(X1|X2) } $line] ? [lrange [split $line] 0 3] : [continue]}
    }
} -result {{X1 tailref gR inr} {X2 inr gR tailref}}

test instrument-ports {the instrumented cell adds kl, kr, hold and arm to its ports} -body {
    set cells [tlbench::subckts [case tl_extracted.spice]]
    lindex [split [tlbench::instrument flint12t__tl3_111t2_1 [dict get $cells flint12t__tl3_111t2_1 ports] \
        [dict get $cells flint12t__tl3_111t2_1 lines] 1.8] \n] 0
} -result {.subckt flint12t__tl3_111t2_1 A B C CLK Q VGND VNB VPB VPWR kl kr hold arm}

test instrument-no-reference {a cell without a VPWR-gated leg between inr and tail is refused} -body {
    set cells [tlbench::subckts [case tl_no_reference.spice]]
    tlbench::instrument flint12t__tl3_111t2_1 [dict get $cells flint12t__tl3_111t2_1 ports] \
        [dict get $cells flint12t__tl3_111t2_1 lines] 1.8
} -returnCodes error -result {bench: flint12t__tl3_111t2_1 has no reference device with its gate on VPWR or gR between inr and tail}

test circuit-missing-cell {a netlist without the cell is refused} -body {
    tlbench::circuit header.spice [case tl_extracted.spice] flint12t__tl3_211t3_1 1.8
} -returnCodes error -match glob -result {bench: *tl_extracted.spice has no subcircuit flint12t__tl3_211t3_1}

test netlist-missing {a netlist that does not exist is refused} -body {
    tlbench::subckts [case tl_never_written.spice]
} -returnCodes error -match glob -result {bench: no netlist *tl_never_written.spice}

# supplies of their own
test supplies-split {each cell gets a supply of its own} -body {
    lrange [split [tlbench::own_supplies "x1 a clk q vgnd vnb vpb vpwr cell\nx2 a clk q vgnd vnb vpb vpwr cell" 2 1.8] \n] 0 end
} -result {{x1 a clk q vgnd vnb vpb1 vpwr1 cell} {x2 a clk q vgnd vnb vpb2 vpwr2 cell} {vpwr1 vpwr1 0 1.8} {vpb1 vpb1 0 1.8} {vpwr2 vpwr2 0 1.8} {vpb2 vpb2 0 1.8}}

test supplies-missing {a circuit short of an instance is refused} -body {
    tlbench::own_supplies "x1 a clk q vgnd vnb vpb vpwr cell" 2 1.8
} -returnCodes error -result {bench: the bench circuit has 1 cell instances, not 2}

# input states
test minterms-211-at-3 {tl3_211t3 reaches T = 3 with A and one of B, C} -body {
    tlbench::at_sum {2 1 1} 3
} -result {{1 0 1} {1 1 0}}

test minterms-211-at-2 {tl3_211t3 sits at T - 1 = 2 with A alone or B and C} -body {
    tlbench::at_sum {2 1 1} 2
} -result {{0 1 1} {1 0 0}}

test minterms-22111-counts {tl5_22111t4 has 7 states at sum 4 and 7 at sum 3} -body {
    list [llength [tlbench::at_sum {2 2 1 1 1} 4]] [llength [tlbench::at_sum {2 2 1 1 1} 3]]
} -result {7 7}

# figures printed by a deck
test figures-good {figure lines are read, other lines passed over} -body {
    tlbench::figures "Circuit: x\nfigure flip_1_high = 0.3721\nfoo = 2\nfigure done = 1"
} -result {flip_1_high 0.3721 done 1.0}

test figures-garbled {a figure that is not a number fails} -body {
    tlbench::figures "figure flip_1_high = 0.37.21"
} -returnCodes error -result {bench: figure flip_1_high = '0.37.21' is not a number}

test figures-empty {a figure with no value, as ngspice prints for a failed measure, fails} -body {
    tlbench::figures "figure flip_1_high = "
} -returnCodes error -result {bench: figure flip_1_high has no value}

test figures-twice {a figure printed twice fails} -body {
    tlbench::figures "figure done = 1\nfigure done = 1"
} -returnCodes error -result {bench: figure done printed twice}

test figures-unreadable {a figure line in another form fails} -body {
    tlbench::figures "figure done is 1"
} -returnCodes error -result {bench: unreadable figure line: figure done is 1}

test figure-missing {a figure that was never printed fails} -body {
    tlbench::figure {done 1} flip_1_high
} -returnCodes error -result {bench: no figure flip_1_high}

# clock
test ramp-slew {a CLK ramp lasts slew / 0.6, so that slew is its 20% to 80% time} -body {
    lassign [tlbench::ramp 1e-9 0.5 0 1.8] start - end
    format %.4f [expr {($end - $start) * 0.6 * 1e9}]
} -result 0.5000

test setting-garbled {a garbled SIGNOFF_VDD fails} -setup {
    set ::env(SIGNOFF_VDD) 1.8V
} -body {
    tlbench::number vdd ""
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -returnCodes error -result {bench: SIGNOFF_VDD is '1.8V', not a number}

test setting-missing {a setting with no default fails when signoff did not set it} -body {
    tlbench::setting netlist_never_set ""
} -returnCodes error -result {bench: SIGNOFF_NETLIST_NEVER_SET is not set}

# flip bench
test k-of-units {half a unit of tl3_211t3 is k = 0.2 of its five-finger reference} -body {
    tlbench::k_of 0.5 3
} -result 0.2

# Return the deck that ranks the minterms of the resistor stand-in
proc rank_deck {ra rb rc sense} {
    set lines [list "rank test" [read_case tl_rank_mock.spice] \
        ".param ra=$ra rb=$rb rc=$rc" \
        "vpwr vpwr 0 1.8" "vgnd vgnd 0 0"]
    foreach pin {A B C} {
        lappend lines "vin1_$pin in1_$pin 0 pwl(0 0 1 0)"
    }
    lappend lines "x1 in1_A in1_B in1_C clk q1 vgnd vgnd vpwr vpwr kl kr hold arm flint12t__tl3_111t2_1" \
        "vclk clk 0 0" ".control" {*}[flip::rank 1 $::tl111 $sense 1.8] \
        "echo \"figure pick = \$pick1$sense\"" ".endc" ".end" ""
    return [join $lines \n]
}

# read a test case
proc read_case {name} {
    tlbench::read_text [case $name] "test case"
}

# Return the minterm that the ranking picks for given input resistors
# A low input conducts in the stand-in, so state 1 {0 1 1} draws through ra,
# state 2 {1 0 1} through rb and state 3 {1 1 0} through rc. The largest
# resistor gives the weakest high margin I_L - I_R, the smallest the weakest
# low margin I_R - I_L.
proc pick {ra rb rc sense} {
    set folder [file join $::base flint12t_tl_[pid]_[incr ::count]]
    set text [tlbench::simulate $folder [rank_deck $ra $rb $rc $sense]]
    file delete -force $folder
    return [expr {int([tlbench::figure [tlbench::figures $text] pick])}]
}

test rank-weakest-first {the weakest high minterm is picked when it comes first} -body {
    pick 9k 6k 5k high
} -result 1

test rank-weakest-last {the weakest high minterm is picked when it comes last} -body {
    pick 5k 6k 9k high
} -result 3

test rank-low-sense {the low sense ranks by I_R - I_L, so the strongest left network is its weakest} -body {
    list [pick 12k 14k 20k low] [pick 20k 14k 12k low]
} -result {1 3}

# Return flip results from a figure dict of one cell, with some figures changed
proc results {args} {
    set figures [dict create done 1 \
        pick_1_high 1 flip_1_high 0.3721 low_1_high 0.3672 high_1_high 0.377 \
        pick_1_low 2 flip_1_low 0.3916 low_1_low 0.3867 high_1_low 0.3965]
    foreach {name value} $args {
        dict set figures $name $value
    }
    flip::results $figures flint12t__tl3_211t3_1
}

test results-good {a search inside its bracket gives the flip offset of each sense} -body {
    results
} -result {high_tl3_211t3_1 0.3721 low_tl3_211t3_1 0.3916}

test results-already-wrong {a sample already wrong with no offset gives a negative figure} -body {
    results flip_1_high -0.2 low_1_high -0.2049 high_1_high -0.1951
} -result {high_tl3_211t3_1 -0.2 low_tl3_211t3_1 0.3916}

test results-below-bracket {a search whose lower end never moved fails} -body {
    results low_1_low -1.0 flip_1_low -0.9951 high_1_low -0.9902
} -returnCodes error -match glob -result {bench: tl3_211t3_1 low: the weakest minterm latched wrong at every step*}

test results-above-bracket {a search whose upper end never moved fails} -body {
    results high_1_high 1.5 flip_1_high 1.4951 low_1_high 1.4902
} -returnCodes error -match glob -result {bench: tl3_211t3_1 high: the weakest minterm latched right at every step*}

test results-store-failed {a store cycle that lost its value fails} -body {
    results store_failed_1_low 1
} -returnCodes error -result {bench: tl3_211t3_1 low: a store cycle did not hold its value during the search}

test results-missing {a missing flip figure fails} -body {
    flip::results [dict create done 1 low_1_high 0.3 high_1_high 0.4 low_1_low 0.3 high_1_low 0.4 flip_1_low 0.35] flint12t__tl3_211t3_1
} -returnCodes error -result {bench: no figure flip_1_high}

test results-unfinished {a deck that stopped before its end fails} -body {
    flip::results [dict create flip_1_high 0.35 low_1_high 0.3 high_1_high 0.4 flip_1_low 0.35 low_1_low 0.3 high_1_low 0.4] flint12t__tl3_211t3_1
} -returnCodes error -result {bench: no figure done}

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
