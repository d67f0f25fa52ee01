# flint12t clk-to-Q and energy bench tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches evaluate.tcl]

set tl211 [tlbench::cell flint12t__tl3_211t3_1]

# Return figures of tl3_211t3_1 alone, with some of them changed
# Its cases are 101 and 110 with Q rising, then 011 and 100 with Q falling.
proc figures {args} {
    set figures [dict create done 1 \
        delay_1_0 4.1e-10 delay_1_1 4.3e-10 delay_1_2 4.8e-10 delay_1_3 4.6e-10 \
        energy_1_0 2.9e-13 energy_1_1 3.1e-13 energy_1_2 3.0e-13 energy_1_3 3.0e-13]
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

test cases-211 {tl3_211t3 rises at 101 and 110 from a stored 0 and falls at 011 and 100 from a stored 1} -body {
    evaluate::cases $tl211
} -result {{rise {0 0 0} {1 0 1}} {rise {0 0 0} {1 1 0}} {fall {1 1 1} {0 1 1}} {fall {1 1 1} {1 0 0}}}

test results-good {the slowest delay of each edge and the mean energy} -body {
    dict map {name value} [evaluate::results [figures] flint12t__tl3_211t3_1] {format %.4g $value}
} -result {clk_to_q_rise_ps_tl3_211t3_1 430 clk_to_q_fall_ps_tl3_211t3_1 480 energy_fj_tl3_211t3_1 300}

test results-slowest-first {the slowest rise is picked when it comes first} -body {
    format %.1f [dict get [evaluate::results [figures delay_1_0 5e-10] flint12t__tl3_211t3_1] clk_to_q_rise_ps_tl3_211t3_1]
} -result 500.0

test results-slowest-last {the slowest fall is picked when it comes last} -body {
    format %.1f [dict get [evaluate::results [figures delay_1_3 5e-10] flint12t__tl3_211t3_1] clk_to_q_fall_ps_tl3_211t3_1]
} -result 500.0

test results-early-q {a Q that moved before CLK rose fails} -body {
    evaluate::results [figures delay_1_2 -1e-11] flint12t__tl3_211t3_1
} -returnCodes error -result {bench: tl3_211t3_1 case 2: Q moved before CLK rose, -1e-11 s}

test results-missing {a missing delay fails, never a zero} -body {
    evaluate::results [dict remove [figures] delay_1_1] flint12t__tl3_211t3_1
} -returnCodes error -result {bench: no figure delay_1_1}

test results-unfinished {a deck that stopped before its end fails} -body {
    evaluate::results [dict remove [figures] done] flint12t__tl3_211t3_1
} -returnCodes error -result {bench: no figure done}

test greatest-empty {no values fail} -body {
    evaluate::greatest {}
} -returnCodes error -result {bench: no values to take the greatest of}

test deck-cases {a cell with fewer cases keeps its last case while a longer list runs on} -body {
    set cells [tlbench::subckts [file join $root build views cdl flint12t__tl3_211t3_1.cdl]]
    set deck [evaluate::deck header.spice [file join $root build views cdl flint12t__tl3_211t3_1.cdl] flint12t__tl3_211t3_1 1.8 0.01]
    llength [regexp -all -inline {\ntran } $deck]
} -result 4

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
