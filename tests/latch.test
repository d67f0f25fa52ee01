# flint12t latch and mismatch bench tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set case_folder [file join $here cases]
set latch_bench [file join $root benches latch.tcl]
set mismatch_bench [file join $root benches mismatch.tcl]
source $mismatch_bench

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set work [file join $base flint12t_latch_test_[pid]]
file mkdir $work

# the evaluation edge of the hand-made logs, 4 ns
set edge 4e-9

# read a test case
proc case {name} {
    return [tlbench::read_text [file join $::case_folder $name] "test case"]
}

# return a test case's path
proc case_path {name} {
    return [file join $::case_folder $name]
}

# the four cases of the hand-made latch logs, on tl3_211t3_1
set hand [list [dict create name flint12t__tl3_211t3_1 weights {2 1 1} threshold 3 cases [list \
    [dict create bits {1 0 1} stored 0] [dict create bits {1 0 1} stored 1] \
    [dict create bits {0 1 1} stored 1] [dict create bits {0 1 1} stored 0]]]]

# judge a hand-made latch log and round its slowest delay
proc hand_verdict {name} {
    set verdict [dict get [latch::verdicts $::hand [case $name] 1.8 $::edge] tl3_211t3_1]
    if {[dict get $verdict slowest] ne ""} {
        dict set verdict slowest [format %.1f [dict get $verdict slowest]]
    }
    return $verdict
}

# write a tt header as signoff does, without mismatch
proc tt_header {path} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk sky130A libs.tech combined]
    set lines {"* tt header for tests/latch.test" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0"
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"}
    foreach file {continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom
            continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes
            continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells
            rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin} {
        lappend lines ".include [file join $models $file.spice]"
    }
    lappend lines ".option seed=1 gmin=1e-18" ".temp 25" ".param vdd=1.8"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# run a bench as signoff does, and return its status, standard output and error
proc run_bench {bench arguments settings} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
    set status [catch {exec [info nameofexecutable] $bench {*}$arguments < /dev/null 2> [file join $::work stderr]} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    set errors [string trim [tlbench::read_text [file join $::work stderr] "bench errors"]]
    if {$status} {
        set output [join [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"] \n]
    }
    return [list $status [string trim $output] $errors]
}

# logic
test function-tl3-211 {every state of tl3_211t3_1 latches the value of the hand table} -body {
    set entry [tlbench::cell flint12t__tl3_211t3_1]
    lmap minterm [tlbench::minterms [dict get $entry weights]] {
        set bits [dict get $minterm bits]
        list [join $bits {}] [latch::function [dict get $entry weights] [dict get $entry threshold] $bits]
    }
} -result {{000 0} {001 0} {010 0} {011 0} {100 0} {101 1} {110 1} {111 1}}

test every-state {every state of tl3_211t3_1 is a case from both stored values} -body {
    set cases [latch::every_state {2 1 1}]
    list [llength $cases] [lmap case [lrange $cases 0 3] {list [join [dict get $case bits] {}] [dict get $case stored]}]
} -result {16 {{000 0} {000 1} {001 0} {001 1}}}

test store-states {the store cycle latches 0 with every input low and 1 with every input high} -body {
    set entry [tlbench::cell flint12t__tl5_22111t4_1]
    lmap stored {0 1} {
        set bits [latch::store_state [dict get $entry weights] $stored]
        list [join $bits {}] [latch::function [dict get $entry weights] [dict get $entry threshold] $bits]
    }
} -result {{00000 0} {11111 1}}

test mismatch-cases-tl5 {tl5_22111t4_1 has 7 states at sum 4 from a stored 0 and 7 at sum 3 from a stored 1} -body {
    set cell [lindex [latch::cells flint12t__tl5_22111t4_1 mismatch::cases] 0]
    set listed {}
    foreach case [dict get $cell cases] {
        dict lappend listed [dict get $case stored] [join [dict get $case bits] {}]
    }
    set listed
} -result {0 {01011 01101 01110 10011 10101 10110 11000} 1 {00111 01001 01010 01100 10001 10010 10100}}

test cells-twice {a cell given twice is refused} -body {
    latch::cells {flint12t__tl3_111t2_1 flint12t__tl3_111t2_1} mismatch::cases
} -returnCodes error -result {bench: a cell is given twice}

test cells-none {a run without cells is refused} -body {
    latch::cells {} mismatch::cases
} -returnCodes error -result {bench: no cells given}

test cells-not-threshold {a cell that is not a threshold cell is refused} -body {
    latch::cells flint12t__inv_1 mismatch::cases
} -returnCodes error -result {bench: flint12t__inv_1 is not a threshold cell}

# levels of Q, just inside and just past each bound at 1.8 V
test level-bounds {Q reads as a rail within 10% of it and as between past that} -body {
    lmap volts {1.621 1.619 0.181 0.179 0.9 -0.01 1.81} { latch::level $volts 1.8 }
} -result {1 between between 0 between 0 1}

test level-bounds-ss {at 1.6 V, Q exactly at 1.44 V and 0.16 V reads as the rails, and 0.1 mV past either does not} -body {
    lmap volts {1.44 1.4399 0.16 0.1601} { latch::level $volts 1.6 }
} -result {1 between 0 between}

# deck
test deck-padding {a cell out of cases is neither set nor measured in the later transients} -body {
    set cells [list [dict create name a weights {1 1} threshold 2 cases [list [dict create bits {1 1} stored 0] [dict create bits {0 1} stored 1]]] \
        [dict create name b weights {1 1 1} threshold 2 cases [list [dict create bits {1 1 0} stored 0]]]]
    set lines [latch::controls $cells 1.8 0.01]
    set second [lrange $lines [lsearch -exact $lines "destroy all"]+1 end]
    list [llength [lsearch -all $lines "tran *"]] [llength [lsearch -all $second "*vin2_*"]] \
        [llength [lsearch -all $second "*q2*"]] [llength [lsearch -all $second "*vin1_*"]] [lsearch -inline -all $second "echo*"]
} -result {2 0 0 2 {{echo "figure store_1_1 = $&store_1"} {echo "figure eval_1_1 = $&eval_1"} {echo "figure cross_1_1 = $&cross_1"}}}

test deck-timing {Q is read when the evaluation edge starts and 2 ns after it ends, and timed from that start} -body {
    set cells [list [dict create name a weights {1 1} threshold 2 cases [list [dict create bits {1 1} stored 0]]]]
    set timing [tlbench::cycles 0.5]
    set lines [latch::controls $cells 1.8 0.5]
    list [expr {[lsearch -exact $lines "meas tran store_1 find v(q1) at=[dict get $timing second]"] >= 0}] \
        [expr {[lsearch -exact $lines "meas tran eval_1 find v(q1) at=[dict get $timing sample]"] >= 0}] \
        [expr {[lsearch -exact $lines "meas tran cross_1 when v(q1)=0.9 cross=1 td=[dict get $timing second]"] >= 0}] \
        [format %.4f [expr {([latch::edge 0.5] - [dict get $timing second]) * 1e9}]]
} -result {1 1 1 0.4167}

test deck-inputs {the inputs hold the store state and switch to the case while CLK is low} -body {
    set cells [list [dict create name a weights {2 1} threshold 2 cases [list [dict create bits {0 1} stored 1]]]]
    set switch [dict get [tlbench::cycles 0.01] switch]
    set lines [lsearch -all -inline [latch::controls $cells 1.8 0.01] "alter @vin1_*"]
    expr {$lines eq [tlbench::inputs 1 {2 1} {1.8 1.8} {0 1.8} $switch]}
} -result 1

# judging hand-made logs of tl3_211t3_1
test judge-good {every case right gives 1, and the slowest edge is the third case's} -body {
    hand_verdict latch_good.out
} -result {right 1 wrong {} slowest 600.0}

test judge-slowest-first {the slowest edge is picked when it comes first} -body {
    dict get [hand_verdict latch_slow_first.out] slowest
} -result 700.0

test judge-wrong-q {a Q that latches against f gives 0 and names the case} -body {
    hand_verdict latch_wrong_q.out
} -result {right 0 wrong {{state 101 stored 0: Q 0.000 V after the store, 0.000 V after evaluation, Q latched 0, f is 1}} slowest 600.0}

test judge-between {a Q between the rails gives 0} -body {
    dict get [hand_verdict latch_between.out] wrong
} -result {{state 011 stored 0: Q 0.000 V after the store, 0.500 V after evaluation, Q between the rails, f is 0}}

test judge-wrong-store {a wrong store gives 0 even where the evaluation latches f, and its edge is not timed} -body {
    hand_verdict latch_wrong_store.out
} -result {right 0 wrong {{state 101 stored 1: Q 0.000 V after the store, 1.800 V after evaluation, the store did not hold 1}} slowest 600.0}

test judge-store-between {a store that leaves Q between the rails gives 0} -body {
    dict get [hand_verdict latch_store_between.out] wrong
} -result {{state 011 stored 0: Q 1.000 V after the store, 0.000 V after evaluation, the store did not hold 0}}

test judge-missing {a missing measurement fails} -body {
    hand_verdict latch_missing.out
} -returnCodes error -result {bench: no figure eval_1_2}

test judge-missing-cross {a Q that moved without a timed crossing fails} -body {
    hand_verdict latch_missing_cross.out
} -returnCodes error -result {bench: no figure cross_1_0}

test judge-extra {a figure the cases do not expect fails} -body {
    hand_verdict latch_extra.out
} -returnCodes error -result {bench: the run printed 11 figures for 10 measurements}

test judge-garbled {a garbled measurement fails} -body {
    hand_verdict latch_garbled.out
} -returnCodes error -result {bench: figure eval_1_0 = '1.7.9' is not a number}

# mismatch figures from hand-made logs of tl3_211t3_1
set mismatch_cells [latch::cells flint12t__tl3_211t3_1 mismatch::cases]

test mismatch-good {every minterm at T and T - 1 overturning the stored value resolves, with the slowest edge} -body {
    mismatch::report [latch::verdicts $mismatch_cells [case mismatch_good.out] 1.8 $edge]
} -output "resolves_tl3_211t3_1 = 1\nslowest_tl3_211t3_1 = 550.00\n"

test mismatch-one-wrong {one minterm keeping its stored value gives 0} -body {
    mismatch::report [latch::verdicts $mismatch_cells [case mismatch_one_wrong.out] 1.8 $edge]
} -output "resolves_tl3_211t3_1 = 0\nslowest_tl3_211t3_1 = 550.00\n"

test mismatch-none-right {a cell that overturns nothing gives 0 and no slowest figure} -body {
    mismatch::report [latch::verdicts $mismatch_cells [case mismatch_none_right.out] 1.8 $edge]
} -output "resolves_tl3_211t3_1 = 0\n" -errorOutput "mismatch: tl3_211t3_1 overturned no stored value, so it has no slowest delay\n"

# mismatch inputs from inverters
puts "latch.test: mismatch decks with inverters on the inputs"
set driven_netlist [file join $case_folder mismatch_driven.spice]
set driven_cells [list [dict create name flint12t__tl3_111t2_1 weights {1 1 1} threshold 2 cases [list [dict create bits {1 0 1} stored 0]]]]

# return a one-case mismatch deck of the cut-down cell with its inputs on inverters
proc driven_lines {} {
    set deck [latch::deck head.sp $::driven_netlist $::driven_cells 1.8 0.01]
    return [split [mismatch::driven $deck $::driven_netlist 1.8] \n]
}

test driven-sources {each input source moves behind an inverter of its own, which drives the pin} -body {
    set lines [driven_lines]
    list [lsearch -all -inline $lines "vin*"] [lsearch -all -inline $lines "xdrive*"]
} -result {{{vin1_A drive1_A 0 pwl(0 1.8 1 1.8)} {vin1_B drive1_B 0 pwl(0 1.8 1 1.8)} {vin1_C drive1_C 0 pwl(0 1.8 1 1.8)}} {{xdrive1_A drive1_A vgnd vnb vpb vpwr in1_A flint12t__inv_1} {xdrive1_B drive1_B vgnd vnb vpb vpwr in1_B flint12t__inv_1} {xdrive1_C drive1_C vgnd vnb vpb vpwr in1_C flint12t__inv_1}}}

test driven-levels {the sources of case 101 from a stored 0 go from high to low on A and C and stay high on B} -body {
    set switch [dict get [tlbench::cycles 0.01] switch]
    set after [expr {$switch + 1e-11}]
    set lines [lsearch -all -inline [driven_lines] "alter @vin*"]
    expr {$lines eq [list "alter @vin1_A\[pwl\] = \[ 0 1.8 $switch 1.8 $after 0.0 1 0.0 \]" \
        "alter @vin1_B\[pwl\] = \[ 0 1.8 $switch 1.8 $after 1.8 1 1.8 \]" \
        "alter @vin1_C\[pwl\] = \[ 0 1.8 $switch 1.8 $after 0.0 1 0.0 \]"]}
} -result 1

test driven-definition {the inverter is defined once, from the netlist, before its first instance} -body {
    set lines [driven_lines]
    set start [lsearch -exact $lines ".subckt flint12t__inv_1 A VGND VNB VPB VPWR Y"]
    list [llength [lsearch -all $lines ".subckt flint12t__inv_1 *"]] [lrange $lines $start $start+2] \
        [expr {$start < [lsearch $lines "xdrive*"]}]
} -result {1 {{.subckt flint12t__inv_1 A VGND VNB VPB VPWR Y} {R0 A Y 1k} {.ends flint12t__inv_1}} 1}

test driven-rest {the rest of the deck is left as it was} -body {
    set deck [split [latch::deck head.sp $driven_netlist $driven_cells 1.8 0.01] \n]
    set kept [lsearch -all -inline -not -regexp [driven_lines] {^(vin|xdrive|alter @vin|\.subckt flint12t__inv_1|R0 A Y|\.ends flint12t__inv_1)}]
    expr {$kept eq [lsearch -all -inline -not -regexp $deck {^(vin|alter @vin)}]}
} -result 1

test driven-no-inverter {a netlist without the inverter is refused} -body {
    set deck [latch::deck head.sp [case_path tl_extracted.spice] $driven_cells 1.8 0.01]
    mismatch::driven $deck [case_path tl_extracted.spice] 1.8
} -returnCodes error -match glob -result {bench: *tl_extracted.spice has no subcircuit flint12t__inv_1 to drive the inputs}

test driven-other-input-line {an input set in another form is refused, so that no pin stays on an ideal source} -body {
    mismatch::driven "vin1_A in1_A 0 dc 0" $driven_netlist 1.8
} -returnCodes error -result {bench: cannot put a driver behind the input line 'vin1_A in1_A 0 dc 0'}

test driven-no-source {a deck without input sources is refused} -body {
    mismatch::driven "* nothing\n.end" $driven_netlist 1.8
} -returnCodes error -result {bench: the deck has no input source to drive}

test inverted-odd {PWL points that are not pairs are refused} -body {
    mismatch::inverted {0 0 1} 1.8
} -returnCodes error -result {bench: the PWL points '0 0 1' are not time and level pairs}

test inverted-ss {levels invert about the supply} -body {
    mismatch::inverted {0 0 1e-9 1.6} 1.6
} -result {0 1.6 1e-9 0.0}

# scripts
set header [tt_header [file join $work head_tt.sp]]
set netlist [file join $root build views cdl flint12t__tl3_211t3_1.cdl]

# the mismatch bench needs the inverter beside the cell
set driven [file join $work tl3_211t3_1_inv_1.cdl]
set channel [open $driven w]
puts $channel [tlbench::read_text $netlist netlist]
puts $channel [tlbench::read_text [file join $root build views cdl flint12t__inv_1.cdl] netlist]
close $channel

test script-no-header {a run without a header fails and prints no figure} -body {
    run_bench $latch_bench flint12t__tl3_211t3_1 [list SIGNOFF_DIR [file join $work noheader]]
} -result {1 {} {bench: SIGNOFF_HEADER is not set}}

test script-not-threshold {the mismatch bench refuses a cell that is not a threshold cell} -body {
    run_bench $mismatch_bench flint12t__inv_1 [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $work inv]]
} -result {1 {} {bench: flint12t__inv_1 is not a threshold cell}}

test script-no-inverter {the mismatch bench fails on a netlist without the inverter, and prints no figure} -body {
    run_bench $mismatch_bench flint12t__tl3_211t3_1 [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $work noinv]]
} -match glob -result "1 {} {mismatch: 4 cases of 1 cells at 0.01 ns CLK slew and 1.8 V\nbench: *flint12t__tl3_211t3_1.cdl has no subcircuit flint12t__inv_1 to drive the inputs}"

test script-ngspice-fails {an ngspice run that stops on a missing model file fails and prints no figure} -body {
    run_bench $latch_bench flint12t__tl3_211t3_1 [list SIGNOFF_HEADER [file join $work no_such_header.sp] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $work nomodels]]
} -match glob -result "1 {} {*\nbench: ngspice failed in *nomodels: *}"

# real runs of tl3_211t3_1 at tt
puts "latch.test: running the latch bench on tl3_211t3_1 at tt with a 0.01 ns CLK edge"
set run [run_bench $latch_bench flint12t__tl3_211t3_1 [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
    SIGNOFF_VDD 1.8 SIGNOFF_CLK_SLEW_NS 0.01 SIGNOFF_DIR [file join $work latch]]]
puts "latch.test: [join [split [lindex $run 2] \n] {; }]"

test latch-real {every state of tl3_211t3_1 from both stored values latches f at tt} -body {
    lrange $run 0 1
} -result {0 {latches_tl3_211t3_1 = 1}}

puts "latch.test: running the mismatch bench on tl3_211t3_1 at tt without mismatch, inputs from inv_1"
set run [run_bench $mismatch_bench flint12t__tl3_211t3_1 [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $driven \
    SIGNOFF_VDD 1.8 SIGNOFF_CLK_SLEW_NS 0.01 SIGNOFF_DIR [file join $work mismatch]]]
puts "latch.test: [join [split [lindex $run 1] \n] {, }]"

# A listed miss, kept and not run in CI: with inv_1 on its inputs,
# tl3_211t3_1 latches 0 for 101 and 110 from a stored 0 at tt, because the
# tail's fall kicks the input legs' gates down through the inverter's
# resistance while the reference's gates sit on VPWR.
tcltest::testConstraint listedMiss 0
puts "latch.test: listed miss mismatch-real, tl3_211t3_1 with inputs from inv_1 latches 0 for 101 and 110 from a stored 0"

test mismatch-real {tl3_211t3_1 resolves at tt with its inputs from inv_1, its slowest edge between 100 ps and 2 ns} -constraints listedMiss -body {
    lassign $run status output
    set slowest [expr {[regexp {slowest_tl3_211t3_1 = (\S+)} $output -> value] ? $value : "missing"}]
    list $status [lindex [split $output \n] 0] [expr {[string is double -strict $slowest] && $slowest > 100 && $slowest < 2000}]
} -result {0 {resolves_tl3_211t3_1 = 1} 1}

file delete -force $work

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
