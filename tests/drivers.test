# flint12t driver bench tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set case_folder [file join $here cases]
set bench [file join $root benches drivers.tcl]
source $bench

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set work [file join $base flint12t_drivers_test_[pid]]
file mkdir $work

# Return a test case's path
proc case {name} {
    return [file join $::case_folder $name]
}

# Return an instance of tl3_211t3_1 with a driver and a wire load
proc instance {driver wire} {
    set cell [lindex [latch::cells flint12t__tl3_211t3_1 drivers::cases] 0]
    return [dict merge $cell [dict create driver $driver inverting [drivers::inverting $driver] wire $wire]]
}

# Return the figures of one instance of tl3_211t3_1 with every case right, some of them changed
# Its cases are 101, 110, 011 and 100, each from a stored 0 and then a stored 1.
proc figures {args} {
    set figures [dict create]
    foreach j {0 1 2 3 4 5 6 7} stored {0 1 0 1 0 1 0 1} f {1 1 1 1 0 0 0 0} {
        dict set figures store_1_$j [expr {$stored ? 1.79998 : 2.1e-5}]
        dict set figures eval_1_$j [expr {$f ? 1.79999 : 3e-5}]
    }
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

# Return the number of wrong cases of one instance judged on figures
proc wrong_count {figures vdd} {
    llength [lindex [drivers::judge [list [instance flint12t__inv_1 0]] $figures $vdd] 0]
}

# Run the bench as signoff does, and return its status, standard output and error
proc run_bench {arguments settings} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
    set status [catch {exec [info nameofexecutable] $::bench {*}$arguments < /dev/null 2> [file join $::work stderr]} output]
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

# cases
puts "drivers.test: cases, polarity and timing"

test cases-211 {tl3_211t3_1 takes 101 and 110 at T and 011 and 100 at T - 1, each from both stored values} -body {
    lmap case [drivers::cases {2 1 1} 3] {list [join [dict get $case bits] {}] [dict get $case stored]}
} -result {{101 0} {101 1} {110 0} {110 1} {011 0} {011 1} {100 0} {100 1}}

test cases-111 {tl3_111t2_1 takes its three minterms at 2 and three at 1, twelve cases} -body {
    llength [drivers::cases {1 1 1} 2]
} -result 12

test sequence {each case is a store cycle of all inputs at the stored value, then the case} -body {
    drivers::sequence {2 1 1} [list [dict create bits {1 0 1} stored 0] [dict create bits {0 1 1} stored 1]]
} -result {{0 0 0} {1 0 1} {1 1 1} {0 1 1}}

test instances-every-combination {each cell runs with every driver and every wire load} -body {
    set instances [drivers::instances {flint12t__tl3_111t2_1 flint12t__tl3_211t3_1}]
    list [llength $instances] \
        [lmap instance [lrange $instances 0 4] {list [dict get $instance driver] [dict get $instance wire]}] \
        [dict get [lindex $instances 12] name]
} -result {24 {{flint12t__inv_1 0} {flint12t__inv_1 5} {flint12t__inv_1 10} {flint12t__inv_1 20} {flint12t__buf_2 0}} flint12t__tl3_211t3_1}

test instances-twice {a cell given twice is refused} -body {
    drivers::instances {flint12t__tl3_211t3_1 flint12t__tl3_211t3_1}
} -returnCodes error -result {bench: a cell is given twice}

# driver polarity
test inverting-kinds {the inverter inverts, and the buffer and the clock buffer do not} -body {
    lmap name {flint12t__inv_1 flint12t__buf_2 flint12t__clkbuf_4} {drivers::inverting $name}
} -result {1 0 0}

test inverting-threshold {a threshold cell cannot drive an input} -body {
    drivers::inverting flint12t__tl3_111t2_1
} -returnCodes error -result {bench: flint12t__tl3_111t2_1 is neither an inverter nor a buffer, so it cannot drive an input}

test points-inverting {an inverting driver's input is low for a 1 and high for a 0, so the pin has the bit's level} -body {
    drivers::points {1 0} 1 1.8
} -result {0 0 6.5e-09 0 6.55e-09 1.8}

test points-buffer {a buffer's input has the bit's level} -body {
    drivers::points {1 0} 0 1.8
} -result {0 1.8 6.5e-09 1.8 6.55e-09 0}

test points-edge {the input of a driver moves once a cycle with a 50 ps edge} -body {
    set points [drivers::points {0 1 1 0} 0 1.6]
    list [llength $points] [format %.0f [expr {([lindex $points 4] - [lindex $points 2]) * 1e12}]] \
        [lmap {time level} [lrange $points 2 end] {set level}]
} -result {14 50 {0 1.6 1.6 1.6 1.6 0}}

# timing
test timing-data-before-edge {data moves while CLK is low and settles at least 1.5 ns before each rising edge} -body {
    set clock [drivers::clock_points 3 1.8]
    set data [drivers::points {0 1 0} 0 1.8]
    set result {}
    foreach cycle {1 2} {
        set moved [lindex $data [expr {4 * $cycle}]]
        set settled [lindex $data [expr {4 * $cycle - 2}]]
        # the ramps of a cycle are its points 2 to 9, after the point at 0
        set fallen [lindex $clock [expr {2 + 8 * ($cycle - 1) + 6}]]
        set rising [lindex $clock [expr {2 + 8 * $cycle}]]
        lappend result [expr {$settled > $fallen}] [expr {$rising - $moved >= 1.5e-9}]
    }
    set result
} -result {1 1 1 1}

test timing-read {Q is read after CLK falls and before the data move of the next cycle} -body {
    set fallen [expr {$drivers::fall_at + $drivers::clk_slew_ns * 1e-9 / 0.6}]
    list [expr {$drivers::read_at > $fallen}] [expr {$drivers::read_at < $drivers::period + $drivers::data_at}] \
        [format %.1f [expr {$drivers::period * 1e9}]]
} -result {1 1 6.0}

test timing-clock-slew {the clock buffers' input ramps last 0.1 ns / 0.6, a 0.1 ns slew from 20% to 80%} -body {
    set clock [drivers::clock_points 1 1.8]
    format %.4f [expr {([lindex $clock 4] - [lindex $clock 2]) * 1e9}]
} -result 0.1667

# deck
test deck-instance-inv {an instance with inverters and no wire load: a driver a pin, its own clock buffer, CLK and Q loads} -body {
    set lines [split [drivers::deck head.sp [case drivers_cells.spice] [list [instance flint12t__inv_1 0]] 1.8] \n]
    list [lsearch -all -inline $lines "x*"] [lsearch -all -inline $lines "c*"]
} -result {{{xd1_A d1_A vgnd vnb vpb vpwr in1_A flint12t__inv_1} {xd1_B d1_B vgnd vnb vpb vpwr in1_B flint12t__inv_1} {xd1_C d1_C vgnd vnb vpb vpwr in1_C flint12t__inv_1} {xc1 ck vgnd vnb vpb vpwr clk1 flint12t__clkbuf_4} {x1 in1_A in1_B in1_C clk1 q1 vgnd vnb vpb vpwr flint12t__tl3_211t3_1}} {{cc1 clk1 0 28f} {cq1 q1 0 3f}}}

test deck-instance-buffer-wire {an instance with buffers puts its wire load on each driven pin} -body {
    set lines [split [drivers::deck head.sp [case drivers_cells.spice] [list [instance flint12t__buf_2 20]] 1.8] \n]
    list [lsearch -all -inline $lines "xd*"] [lsearch -all -inline $lines "cw*"]
} -result {{{xd1_A d1_A vgnd vnb vpb vpwr in1_A flint12t__buf_2} {xd1_B d1_B vgnd vnb vpb vpwr in1_B flint12t__buf_2} {xd1_C d1_C vgnd vnb vpb vpwr in1_C flint12t__buf_2}} {{cw1_A in1_A 0 20f} {cw1_B in1_B 0 20f} {cw1_C in1_C 0 20f}}}

test deck-pin-levels {pin B's source has the inverse of its bits behind an inverter and its bits behind a buffer} -body {
    set instances [list [instance flint12t__inv_1 0] [instance flint12t__clkbuf_4 0]]
    set lines [split [drivers::deck head.sp [case drivers_cells.spice] $instances 1.8] \n]
    lmap index {1 2} {
        set line [lsearch -inline $lines "vd${index}_B *"]
        regexp {pwl\(([^)]*)\)} $line -> points
        # the first four cycles are 000, 101, 111 and 101
        list [lindex $points 1] [lindex $points 5] [lindex $points 9] [lindex $points 13]
    }
} -result {{1.8 1.8 0 1.8} {0 0 1.8 0}}

test deck-reads {Q of each case is read near the end of its store and evaluation cycles, and printed as a figure} -body {
    set lines [split [drivers::deck head.sp [case drivers_cells.spice] [list [instance flint12t__inv_1 0]] 1.8] \n]
    list [lsearch -inline $lines "tran *"] [llength [lsearch -all $lines "meas tran *"]] \
        [lsearch -all -inline $lines "*_1_7*"]
} -result {{tran 50p 9.6e-08} 16 {{meas tran store_1_7 find v(q1) at=8.99e-08} {echo "figure store_1_7 = $&store_1_7"} {meas tran eval_1_7 find v(q1) at=9.59e-08} {echo "figure eval_1_7 = $&eval_1_7"}}}

test deck-longest {the transient runs the cell with the most cases, and the other cell is read only over its own} -body {
    set instances [drivers::instances {flint12t__tl3_111t2_1 flint12t__tl3_211t3_1}]
    set lines [drivers::controls $instances 24]
    list [lindex $lines 0] [llength [lsearch -all $lines "meas tran *_1_*"]] [llength [lsearch -all $lines "meas tran *_13_*"]]
} -result {{tran 50p 1.44e-07} 24 16}

test deck-no-clock-buffer {a netlist without the clock buffer is refused} -body {
    drivers::deck head.sp [case drivers_no_clkbuf.spice] [list [instance flint12t__inv_1 0]] 1.8
} -returnCodes error -match glob -result {bench: *drivers_no_clkbuf.spice has no subcircuit flint12t__clkbuf_4}

test driver-enable {a driver with a pin other than A, X or Y and the supplies is refused} -body {
    set cells [tlbench::subckts [case drivers_enable.spice]]
    tlbench::driver xd1_A flint12t__inv_1 [dict get $cells flint12t__inv_1 ports] d1_A in1_A
} -returnCodes error -result {bench: flint12t__inv_1 has a port TE_B that a driver cannot have}

test driver-no-output {a driver without an output is refused} -body {
    tlbench::driver xd1_A flint12t__inv_1 {A VGND VNB VPB VPWR} d1_A in1_A
} -returnCodes error -result {bench: flint12t__inv_1 lacks an input A or an output X or Y}

# judging
puts "drivers.test: judging hand-made figures"

test judge-good {every case right gives no wrong case} -body {
    drivers::judge [list [instance flint12t__inv_1 0]] [tlbench::figures [tlbench::read_text [case drivers_good.out] case]] 1.8
} -result {{}}

test judge-wrong-q {101 from a stored 0 that keeps Q at 0 is wrong, and named with its levels} -body {
    drivers::judge [list [instance flint12t__inv_1 0]] [tlbench::figures [tlbench::read_text [case drivers_wrong_q.out] case]] 1.8
} -result {{{state 101 stored 0: Q 0.000 V after the store, 0.000 V after evaluation, Q latched 0, f is 1}}}

test judge-wrong-store {a store that does not hold is wrong even where the evaluation latches f} -body {
    drivers::judge [list [instance flint12t__inv_1 0]] [tlbench::figures [tlbench::read_text [case drivers_wrong_store.out] case]] 1.8
} -result {{{state 110 stored 1: Q 0.000 V after the store, 1.800 V after evaluation, the store did not hold 1}}}

test judge-missing {a missing figure fails} -body {
    drivers::judge [list [instance flint12t__inv_1 0]] [tlbench::figures [tlbench::read_text [case drivers_missing.out] case]] 1.8
} -returnCodes error -result {bench: no figure eval_1_5}

test judge-garbled {a garbled figure line fails} -body {
    drivers::judge [list [instance flint12t__inv_1 0]] [tlbench::figures [tlbench::read_text [case drivers_garbled.out] case]] 1.8
} -returnCodes error -result {bench: figure store_1_6 = '1.7.9' is not a number}

test judge-no-value {a figure line without a value fails} -body {
    drivers::judge [list [instance flint12t__inv_1 0]] [tlbench::figures [tlbench::read_text [case drivers_no_value.out] case]] 1.8
} -returnCodes error -result {bench: figure eval_1_2 has no value}

test judge-extra {a figure that no case asked for fails} -body {
    drivers::judge [list [instance flint12t__inv_1 0]] [tlbench::figures [tlbench::read_text [case drivers_extra.out] case]] 1.8
} -returnCodes error -result {bench: the run printed 17 figures for 16 measurements}

# levels at the rail fraction and just past it
test judge-high-bound-tt {Q at exactly 90% of 1.8 V is a 1, and 0.1 mV below it is not} -body {
    list [wrong_count [figures eval_1_0 1.62] 1.8] [wrong_count [figures eval_1_0 1.6199] 1.8] \
        [wrong_count [figures store_1_1 1.62] 1.8] [wrong_count [figures store_1_1 1.6199] 1.8]
} -result {0 1 0 1}

test judge-low-bound-tt {Q at exactly 10% of 1.8 V is a 0, and 0.1 mV above it is not} -body {
    list [wrong_count [figures eval_1_4 0.18] 1.8] [wrong_count [figures eval_1_4 0.1801] 1.8] \
        [wrong_count [figures store_1_0 0.18] 1.8] [wrong_count [figures store_1_0 0.1801] 1.8]
} -result {0 1 0 1}

test judge-bounds-ss {Q at exactly 90% and 10% of 1.6 V reads as the rails, and 0.1 mV past either does not} -body {
    list [wrong_count [figures eval_1_0 1.44 eval_1_1 1.44] 1.6] [wrong_count [figures eval_1_0 1.4399] 1.6] \
        [wrong_count [figures eval_1_4 0.16 eval_1_5 0.16] 1.6] [wrong_count [figures eval_1_4 0.1601] 1.6]
} -result {0 1 0 1}

test judge-between {Q halfway between the rails is wrong} -body {
    lindex [drivers::judge [list [instance flint12t__inv_1 0]] [figures eval_1_6 0.9] 1.8] 0
} -result {{state 100 stored 0: Q 0.000 V after the store, 0.900 V after evaluation, Q between the rails, f is 0}}

# verdicts over instances
proc two_instances {first second} {
    set instances [list [instance flint12t__inv_1 0] [instance flint12t__buf_2 5]]
    set figures [dict create]
    foreach index {1 2} change [list $first $second] {
        dict for {name value} [figures {*}$change] {
            dict set figures [regsub {_1_} $name "_${index}_"] $value
        }
    }
    return [drivers::verdicts $instances $figures 1.8]
}

test verdicts-wrong-first {a cell is 0 when its first instance is wrong and its second right} -body {
    two_instances {eval_1_2 0.0} {}
} -result {tl3_211t3_1 0} -errorOutput "drivers: tl3_211t3_1 wrong with inv_1 and 0 fF, state 110 stored 0: Q 0.000 V after the store, 0.000 V after evaluation, Q latched 0, f is 1
drivers: tl3_211t3_1 with inv_1 and 0 fF has 1 wrong of 8 cases
drivers: tl3_211t3_1 with buf_2 and 5 fF has 0 wrong of 8 cases
"

test verdicts-wrong-last {a cell is 0 when its first instance is right and its second wrong} -body {
    two_instances {} {eval_1_2 0.0}
} -result {tl3_211t3_1 0} -errorOutput "drivers: tl3_211t3_1 with inv_1 and 0 fF has 0 wrong of 8 cases
drivers: tl3_211t3_1 wrong with buf_2 and 5 fF, state 110 stored 0: Q 0.000 V after the store, 0.000 V after evaluation, Q latched 0, f is 1
drivers: tl3_211t3_1 with buf_2 and 5 fF has 1 wrong of 8 cases
"

test verdicts-right {a cell is 1 when every case of every instance is right} -body {
    two_instances {} {}
} -result {tl3_211t3_1 1} -errorOutput "drivers: tl3_211t3_1 with inv_1 and 0 fF has 0 wrong of 8 cases
drivers: tl3_211t3_1 with buf_2 and 5 fF has 0 wrong of 8 cases
"

# scripts
puts "drivers.test: runs of the script that must fail"

test script-no-header {a run without a header fails and prints no figure} -body {
    run_bench flint12t__tl3_211t3_1 [list SIGNOFF_DIR [file join $work noheader]]
} -result {1 {} {bench: SIGNOFF_HEADER is not set}}

test script-no-drivers {a netlist that holds the threshold cell alone fails and prints no figure} -body {
    set netlist [file join $work tl_alone.spice]
    set channel [open $netlist w]
    puts $channel ".subckt flint12t__tl3_211t3_1 A B C CLK Q VGND VNB VPB VPWR\nR0 A Q 1k\n.ends flint12t__tl3_211t3_1"
    close $channel
    run_bench flint12t__tl3_211t3_1 [list SIGNOFF_HEADER head.sp SIGNOFF_NETLIST $netlist SIGNOFF_DIR [file join $work alone]]
} -match glob -result "1 {} {drivers: 12 instances of 1 cells at 1.8 V\nbench: *tl_alone.spice has no subcircuit flint12t__buf_2}"

test script-ngspice-fails {an ngspice run that stops on a missing model file fails and prints no figure} -body {
    run_bench flint12t__tl3_211t3_1 [list SIGNOFF_HEADER [file join $work no_such_header.sp] \
        SIGNOFF_NETLIST [case drivers_cells.spice] SIGNOFF_DIR [file join $work nomodels]]
} -match glob -result "1 {} {drivers: 12 instances of 1 cells at 1.8 V\nbench: ngspice failed in *nomodels: *}"

file delete -force $work

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
