# flint12t interpolation study tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

# verilog.tcl, which the study sources, sets a global here of its own
set study [file join [file dirname [file dirname [file normalize [info script]]]] char between.tcl]
source $study
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set library [spec::load [file join $root specs flint12t.cells]]

tcltest::testConstraint built [expr {[file isfile [file join $root build views lib flint12t__tt_025C_1v80.lib]]
    && [file isfile [file join $root build extracted flint12t__buf_2.spice]]}]

proc case {name} {
    return [file join $::cases $name]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# make an empty scratch folder
proc scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base flint12t_between_[pid]_[incr ::count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# build a comparison at a named point
proc comparison {name difference simulated} {
    return [dict create slew $name load 0.001 simulated $simulated interpolated [expr {$simulated + $difference}] \
        difference $difference]
}

# midpoints
test midpoint-hand {slews 0.01 and 0.04 give 0.02} -body {
    between::midpoints {0.01 0.04}
} -result 0.02

test midpoint-slews {the eleven grid slews give ten midpoints, each between its neighbours} -body {
    set midpoints [between::midpoints $grid::slews]
    list [llength $midpoints] [lindex $midpoints 0] [lmap middle $midpoints low [lrange $grid::slews 0 end-1] high [lrange $grid::slews 1 end] {
        expr {$low < $middle && $middle < $high}
    }]
} -result {10 0.0132097 {1 1 1 1 1 1 1 1 1 1}}

# plan
test plan-grid {at the grid itself the plan is char::plan's} -body {
    set cell [spec::cell $library inv_1]
    set loads [grid::loads $cell Y]
    expr {[between::plan $grid::slews $loads $loads] eq [char::plan $cell Y]}
} -result 1

test plan-midpoints {60 points indexed from 1, settling scaled by the grid's largest load} -body {
    set cell [spec::cell $library buf_2]
    set loads [grid::loads $cell X]
    set points [between::plan [between::midpoints $grid::slews] [between::midpoints $loads] $loads]
    set last [lindex $points end]
    set width [expr {[dict get $last ramp] + $char::settle_ns + $char::settle_at_largest_ns * [dict get $last load] / [lindex $loads end]}]
    list [llength $points] [lmap point $points {dict get $point index}] [expr {abs([dict get $last width] - $width) < 1e-12}] \
        [lsort [dict keys $last]]
} -result [list 60 [lmap index [lsearch -all [lrepeat 60 x] x] {expr {$index + 1}}] 1 {end index load ramp second slew step stop width}]

test plan-outside {a slew past the grid is refused} -body {
    between::plan {2.0} {0.001} {0.0005 0.14}
} -returnCodes error -result {grid: input slew 2.0 ns is outside 0.01 to 1.5 ns}

# worst point
test worst-first {the worst comes first} -body {
    dict get [between::worst [list [comparison a 0.004 0.05] [comparison b 0.001 0.05]]] slew
} -result a

test worst-last {the worst comes last} -body {
    dict get [between::worst [list [comparison a 0.001 0.05] [comparison b 0.004 0.05]]] slew
} -result b

test worst-negative {a negative difference larger in size beats a positive one} -body {
    dict get [between::worst [list [comparison a 0.003 0.05] [comparison b -0.005 0.05] [comparison c 0.004 0.05]]] slew
} -result b

test worst-share {the pick is by share of the bar, not by ps} -body {
    dict get [between::worst [list [comparison a 0.030 1.0] [comparison b 0.0015 0.01]]] slew
} -result b

test worst-empty {no comparisons fail} -body {
    between::worst {}
} -returnCodes error -result {between: no comparisons to pick the worst of}

# bar
test bar-percent-arm {above 40 ps the 5% arm decides} -body {
    list [between::meets 0.0049 0.1] [between::meets -0.0051 0.1] [format %.2f [between::share 0.0025 0.1]]
} -result {1 0 0.50}

test bar-near-zero {a simulated delay of zero is judged on the 2 ps arm} -body {
    list [between::percent 0.0019 0.0] [between::meets 0.0019 0.0] [between::meets 0.0021 0.0] [format %.2f [between::share 0.001 0.0]]
} -result {{} 1 0 0.50}

test bar-negative-tiny {a tiny negative simulated delay is judged on the 2 ps arm, its percent signed by the difference} -body {
    list [between::meets 0.0019 -0.0004] [between::meets -0.0021 -0.0004] [format %.1f [between::percent 0.0019 -0.0004]] \
        [format %.1f [between::percent -0.001 -0.01]]
} -result {1 0 475.0 -10.0}

test bar-printed {the report prints no percentage of a zero simulated value} -body {
    list [between::percent_text 0.0019 0.0] [between::percent_text -0.0051 0.1]
} -result {n/a -5.1%}

# sta report
set report [read_text [case between_buf_2.report]]
set point {flint12t__buf_2 A X 0.185946 0.00698312}

test report-good {delay and slew of both output edges} -body {
    verilog::read_report $report {*}$point
} -result {cell_rise 0.154933 rise_transition 0.053502 cell_fall 0.207431 fall_transition 0.038307}

test report-garbled-slew {a Slew line that is not a number fails} -body {
    verilog::read_report [string map {"Slew = 0.053502" "Slew = 0.0535O2"} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__buf_2 A ^ -> X ^: cannot read 'Slew = 0.0535O2'}

test report-slew-two-words {a Slew line with a trailing word fails} -body {
    verilog::read_report [string map {"Slew = 0.038307" "Slew = 0.038307 ns"} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__buf_2 A v -> X v: cannot read 'Slew = 0.038307 ns'}

test report-missing-slew {an arc without its Slew line fails} -body {
    verilog::read_report [string map {"Slew = 0.038307" ""} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__buf_2 A v -> X v has no Slew line}

test report-garbled-delay {a Delay line that is not a number fails} -body {
    verilog::read_report [string map {"Delay = 0.207431" "Delay = nan"} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__buf_2 A v -> X v: cannot read 'Delay = nan'}

test report-negative-delay {a negative interpolated delay is a figure, not a failure} -body {
    dict get [verilog::read_report [string map {"Delay = 0.154933" "Delay = -0.004933"} $report] {*}$point] cell_rise
} -result -0.004933

test report-other-point {a report read at another load fails} -body {
    verilog::read_report $report flint12t__buf_2 A X 0.185946 0.0133807
} -returnCodes error -result {verilog: flint12t__buf_2 A ^ -> X ^ was read at total_output_net_capacitance 0.006983, not 0.0133807}

test report-other-cell {a report of another cell fails} -body {
    verilog::read_report $report flint12t__clkbuf_4 A X 0.185946 0.00698312
} -returnCodes error -result {verilog: sta reported no delays of flint12t__clkbuf_4}

# Liberty
test axis-differs {a Liberty index that is not the grid fails} -body {
    between::same_axis "the load index" {0.0005 0.0013} {0.0005 0.00127888}
} -returnCodes error -result {between: the load index reads 0.0005 0.0013, the grid 0.0005 0.00127888}

test liberty-missing {a missing Liberty fails} -setup {
    set saved $between::libraries
    set between::libraries [scratch]
} -body {
    between::liberty ss_100C_1v60
} -cleanup {
    file delete -force $between::libraries
    set between::libraries $saved
} -returnCodes error -match glob -result {between: no Liberty file */flint12t__ss_100C_1v60.lib, run make all}

test liberty-missing-run {a missing Liberty stops the study before it runs and leaves no report} -setup {
    set saved $between::libraries
    set between::libraries [scratch]
    set output [file join $between::libraries interpolation.md]
} -body {
    list [catch {between::main [list $output]} message] $message [glob -nocomplain -directory $between::libraries *]
} -cleanup {
    file delete -force $between::libraries
    set between::libraries $saved
} -match glob -result {1 {between: no Liberty file */flint12t__tt_025C_1v80.lib, run make all} {}}

# simulation
test simulation-fails {an ngspice that exits non-zero stops the study} -constraints built -setup {
    set folder [scratch]
    file mkdir [file join $folder bin]
    set channel [open [file join $folder bin ngspice] w]
    puts $channel "#!/bin/sh\necho 'stub: no convergence'\nexit 3"
    close $channel
    file attributes [file join $folder bin ngspice] -permissions 0755
    set saved_path $::env(PATH)
    set saved_runs $between::runs
    set ::env(PATH) [file join $folder bin]:$saved_path
    set between::runs [file join $folder runs]
} -body {
    between::study [spec::cell $library buf_2] tt_025C_1v80
} -cleanup {
    set ::env(PATH) $saved_path
    set between::runs $saved_runs
    file delete -force $folder
} -returnCodes error -match glob -result {char: ngspice failed in */runs/tt_025C_1v80/buf_2: stub: no convergence}

# script
test script-usage {the script without a report path exits non-zero} -body {
    set status [catch {exec [info nameofexecutable] $study < /dev/null 2>@1} output]
    list $status [lindex [split [string trim $output] \n] 0]
} -result {1 {between: usage: tclsh char/between.tcl REPORT.md}}

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
