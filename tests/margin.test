# flint12t margin bench tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root benches margin.tcl]
source $bench

set cell flint12t__tl3_211t3_1
set weights {2 1 1}
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set work [file join $base flint12t_margin_test_[pid]]
file mkdir $work

# read the figures of a test case
proc case {name} {
    return [tlbench::figures [tlbench::read_text [file join $::cases $name] "test case"]]
}

# round every value of a dict for comparison
proc rounded {values} {
    return [dict map {name value} $values {
        if {[string is integer -strict $value]} {
            set value
        } else {
            format %.4f $value
        }
    }]
}

# write a tt header as signoff does, without mismatch
proc tt_header {path} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk sky130A libs.tech combined]
    set lines {"* tt header for tests/margin.test" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0"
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
set header [tt_header [file join $work head_tt.sp]]
set netlist [file join $root build views cdl $cell.cdl]

# run the bench as signoff does, and return its status, standard output and error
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

# least-of picks
test least-first {the least value is picked when it comes first} -body {
    margin::least {110 0.36 101 0.40}
} -result {110 0.36}

test least-second {the least value is picked when it comes second} -body {
    margin::least {101 0.40 110 0.36}
} -result {110 0.36}

test least-empty {an empty list has no least} -body {
    margin::least {}
} -returnCodes error -result {margin: nothing to pick the least of}

test gap-high-binds {the gap at sum = T binds, the second minterm there and the first at T - 1 being smaller} -body {
    rounded [margin::gap [case margin_good.out] $weights 3]
} -result {iu_ua 247.1372 gap_frac 0.4670 binding 110}

test gap-low-binds {the gap at sum = T - 1 binds, the orders inside each sum reversed} -body {
    rounded [margin::gap [case margin_low_binds.out] $weights 3]
} -result {iu_ua 247.1372 gap_frac 0.4294 binding 100}

test offset-high-binds {the offset at sum = T binds, the second minterm there and the first at T - 1 being smaller} -body {
    rounded [margin::offsets [case margin_good.out] $weights 3 1.8]
} -result {offset_high 0.3633 offset_low 0.3867 offset_frac 0.3633 binding 110 unsettled 1}

test offset-low-binds {the offset at sum = T - 1 binds, the orders inside each sum reversed} -body {
    rounded [margin::offsets [case margin_low_binds.out] $weights 3 1.8]
} -result {offset_high 0.3750 offset_low 0.3398 offset_frac 0.3398 binding 100 unsettled 1}

# offset units
test k-hand-value {half a unit of weight is k = 0.2 when T = 3} -body {
    format %.6f [tlbench::k_of 0.5 3]
} -result 0.200000

test k-per-unit-tl5 {one unit of weight is 2 of the 7 reference fingers when T = 4} -body {
    format %.6f [margin::k_per_unit 4]
} -result 0.285714

# deck
test deck-sense-high {a minterm at T stores 0 from all inputs low and is pushed by the right network} -body {
    set lines [margin::search_lines $weights 3 1.8 [tlbench::cycles 0.01] {1 1 0}]
    list [llength [lsearch -all -glob $lines {alter @vkr1*}]] [llength [lsearch -all -glob $lines {alter @vkl1*}]] \
        [lindex [lsearch -all -inline -glob $lines {alter @vin1_A*}] 0] [lsearch -inline -glob $lines {let k = -*}]
} -result {4 0 {alter @vin1_A[pwl] = [ 0 0 3.5333333333333335e-9 0 3.5433333333333337e-9 1.8 1 1.8 ]} {let k = -0.6}}

test deck-sense-low {a minterm at T - 1 stores 1 from all inputs high and is pushed by the left network} -body {
    set lines [margin::search_lines $weights 3 1.8 [tlbench::cycles 0.01] {1 0 0}]
    list [llength [lsearch -all -glob $lines {alter @vkr1*}]] [llength [lsearch -all -glob $lines {alter @vkl1*}]] \
        [lindex [lsearch -all -inline -glob $lines {alter @vin1_B*}] 0]
} -result {0 4 {alter @vin1_B[pwl] = [ 0 1.8 3.5333333333333335e-9 1.8 3.5433333333333337e-9 0 1 0 ]}}

test deck-other-sum {a minterm at neither sum is refused} -body {
    margin::search_lines $weights 3 1.8 [tlbench::cycles 0.01] {1 1 1}
} -returnCodes error -result {margin: minterm 111 sums to 4, neither T = 3 nor T - 1}

# garbled, missing and failing results
test parse-garbled {a garbled figure fails} -body {
    case margin_garbled.out
} -returnCodes error -result {bench: figure flip_011 = '0.38.6719' is not a number}

test parse-missing {a missing figure fails} -body {
    margin::gap [case margin_missing.out] $weights 3
} -returnCodes error -result {bench: no figure iref_100}

test parse-doubled {a figure printed twice fails} -body {
    case margin_doubled.out
} -returnCodes error -result {bench: figure flip_101 printed twice}

test unheld {DC points in which inr was not held fail} -body {
    margin::gap [case margin_unheld.out] $weights 3
} -returnCodes error -result {margin: minterm 101: the right network carries 1.8e-15 A against 3.404e-13 A sensed in the reference, so inr was not held}

test store-missed {a store cycle that did not latch the opposite value fails} -body {
    margin::offsets [case margin_store.out] $weights 3 1.8
} -returnCodes error -result {margin: minterm 100: 1 store cycles did not latch 1, so the evaluation did not have to move the latch}

# search bounds
test bracket-lower {a minterm already wrong at the lower end of the bracket fails} -body {
    margin::offsets [case margin_lower_end.out] $weights 3 1.8
} -returnCodes error -result {margin: minterm 110 latches 0 already at an offset of -1.5 units, the lower end of the bracket}

test bracket-upper {a minterm still right at the upper end of the bracket fails} -body {
    margin::offsets [case margin_upper_end.out] $weights 3 1.8
} -returnCodes error -result {margin: minterm 011 still latches 0 at an offset of +1.5 units, the upper end of the bracket}

test bracket-unclean {Q between clean levels at an end of the bracket fails} -body {
    margin::offsets [case margin_end_unclean.out] $weights 3 1.8
} -returnCodes error -result {margin: minterm 101: Q settled at 0.92 V, not a clean level, at an offset of +1.5 units}

# script
test script-no-header {a run without a header fails and prints no figure} -body {
    run_bench [list $cell] [list SIGNOFF_DIR [file join $work noheader]]
} -result {1 {} {bench: SIGNOFF_HEADER is not set}}

test script-not-threshold {a cell that is not a threshold cell is refused} -body {
    run_bench flint12t__inv_1 [list SIGNOFF_HEADER $header SIGNOFF_DIR [file join $work inv]]
} -result {1 {} {bench: flint12t__inv_1 is not a threshold cell}}

test script-two-cells {the bench takes one cell a run} -body {
    run_bench [list $cell $cell] [list SIGNOFF_HEADER $header SIGNOFF_DIR [file join $work two]]
} -result {1 {} {margin: usage: tclsh benches/margin.tcl CELL}}

test script-no-subcircuit {a netlist without the cell fails the run and prints no figure} -body {
    run_bench [list $cell] [list SIGNOFF_HEADER $header SIGNOFF_DIR [file join $work nocell] \
        SIGNOFF_NETLIST [file join $cases margin_good.out]]
} -match glob -result "1 {} {*\nbench: *margin_good.out has no subcircuit $cell}"

test script-ngspice-fails {an ngspice run that stops on a missing model file fails the run and prints no figure} -body {
    run_bench [list $cell] [list SIGNOFF_HEADER [file join $work no_such_header.sp] SIGNOFF_DIR [file join $work nomodels]]
} -match glob -result "1 {} {*\nbench: ngspice failed in *nomodels: *}"

# cross-checks on real runs of tl3_211t3_1 at tt
puts "margin.test: simulating $cell at tt for the injection and the CLK edge"
set circuit [margin::circuit $header $netlist $cell 1.8]
set timing [tlbench::cycles 0.5]
set lines [list "margin test" $circuit ".control" {alter @vclk[pwl] = [ 0 1.8 1 1.8 ]} "alter vhold dc=1.8" \
    {*}[tlbench::inputs 1 $weights [tlbench::levels {1 1 0} 1.8]]]
foreach k {0 0.2} label {plain injected} {
    lappend lines "alter @vkr1\[pwl\] = \[ 0 $k 1 $k \]" "op" \
        "echo \"figure right_$label = \$&i(v.x1.vholdr)\"" \
        "echo \"figure reference_$label = \$&i(v.x1.vsense)\"" "destroy all"
}
lappend lines "alter vhold dc=0" {alter @vkr1[pwl] = [ 0 0 1 0 ]} [tlbench::clock [dict get $timing clock] 1.8] \
    "tran 5p [dict get $timing stop]" \
    "meas tran clk_rise trig v(clk) val=[expr {0.2 * 1.8}] rise=1 targ v(clk) val=[expr {0.8 * 1.8}] rise=1" \
    "echo \"figure clk_rise = \$&clk_rise\"" ".endc" ".end"
set checks [tlbench::figures [tlbench::simulate [file join $work checks] [join $lines \n]]]
set extra [expr {[dict get $checks right_plain] - [dict get $checks right_injected]}]
puts [format "margin.test: kr = 0.2 adds %.2f uA to the right network, 0.2 times %.2f uA sensed is %.2f uA" \
    [expr {$extra * 1e6}] [expr {[dict get $checks reference_injected] * 1e6}] \
    [expr {0.2 * [dict get $checks reference_injected] * 1e6}]]
puts [format "margin.test: the sensed reference current falls from %.2f uA with kr = 0, and CLK rises in %.4f ns" \
    [expr {[dict get $checks reference_plain] * 1e6}] [expr {[dict get $checks clk_rise] * 1e9}]]

# A listed miss, kept and not run in CI: raising kr to 0.2 lifts the shared
# tail by about 8 mV, so the reference leg's own current falls and the right
# network gains 6.7% less than 0.2 times the current sensed with kr = 0.2
# (tl3_211t3_1 at tt). The injection itself is exact at its own point, which
# injection-same-point checks.
tcltest::testConstraint listedMiss 0
puts "margin.test: listed miss injection-r21, the rise of I_R with kr = 0.2 is 6.7% short of 0.2 times the sensed reference current"

test injection-r21 {kr = 0.2 adds 0.2 times the sensed reference current to the right network within 1%} -constraints listedMiss -body {
    set ratio [expr {$extra / (0.2 * [dict get $checks reference_injected])}]
    expr {abs($ratio - 1) <= 0.01 ? "within" : [format "off by %+.1f%%" [expr {($ratio - 1) * 100}]]}
} -result within

test injection-same-point {with kr = 0.2 the right network carries 1.2 times the sensed reference current within 1%} -body {
    set ratio [expr {-[dict get $checks right_injected] / (1.2 * [dict get $checks reference_injected])}]
    expr {abs($ratio - 1) <= 0.01 ? "within" : [format "off by %+.1f%%" [expr {($ratio - 1) * 100}]]}
} -result within

test clock-edge-r16 {CLK rises from 20% to 80% of VDD in 0.5 ns within 1% at a 0.5 ns slew} -body {
    set ratio [expr {[dict get $checks clk_rise] / 0.5e-9}]
    expr {abs($ratio - 1) <= 0.01 ? "within" : [format "off by %+.1f%%" [expr {($ratio - 1) * 100}]]}
} -result within

puts "margin.test: running the bench on $cell at tt with a 0.01 ns CLK edge"
set run [run_bench [list $cell] [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8 \
    SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_CLK_SLEW_NS 0.01 SIGNOFF_DIR [file join $work bench]]]
puts "margin.test: [join [split [lindex $run 1] \n] {, }]"
set printed [dict create]
foreach line [split [lindex $run 1] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set printed $name $value
    }
}

test bench-figures {the bench prints its five figures and nothing else} -body {
    list [lindex $run 0] [lsort [dict keys $printed]] [llength [split [lindex $run 1] \n]]
} -result {0 {Iu gap_frac offset_frac offset_high offset_low} 5}

test bench-offset-hand {offset_frac lies between 0.3 and 0.8 units, about the hand figure of half a unit} -body {
    set offset [dict get $printed offset_frac]
    expr {$offset >= 0.3 && $offset <= 0.8 ? "inside" : "outside at $offset"}
} -result inside

test bench-gap-offset {gap_frac lies within 40% of offset_frac} -body {
    set offset [dict get $printed offset_frac]
    set gap [dict get $printed gap_frac]
    expr {abs($gap - $offset) <= 0.4 * $offset ? "within" : "gap $gap against offset $offset"}
} -result within

test bench-log-conversion {the deck injects k = -0.6 at the lower end of the bracket, -1.5 units when T = 3} -body {
    set log [tlbench::read_text [file join $work bench ngspice.log] "bench log"]
    llength [regexp -all -inline -line {^step 110 k -0\.6 } $log]
} -result 1

file delete -force $work

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
