# flint12t characteriser tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set script [file join $root char char.tcl]
source $script

set specfile [file join $root specs flint12t.cells]
set library [spec::load $specfile]
set tt tt_025C_1v80
set inv [spec::cell $library inv_1]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]

# read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# read a test case
proc case {name} {
    return [slurp [file join $::cases $name]]
}

# parse the built tt log of a cell once
proc logged {name} {
    if {![info exists ::logged($name)]} {
        set log [file join $::root build char $::tt $name ngspice.log]
        set ::logged($name) [char::parse [slurp $log] [expr {[llength $grid::slews] * $grid::points}]]
    }
    return $::logged($name)
}

# return a cell's group from the built tt Liberty
proc lib_cell {name} {
    set text [slurp [file join $::root build views lib flint12t__$::tt.lib]]
    set start [string first "cell (\"flint12t__$name\")" $text]
    if {$start < 0} {
        error "no cell flint12t__$name in the tt Liberty"
    }
    set end [string first "\n    cell (" $text $start]
    return [string range $text $start [expr {$end < 0 ? "end" : $end}]]
}

# return one attribute of a cell
proc lib_value {name attribute} {
    if {![regexp "\\m$attribute : (\[-0-9.\]+);" [lib_cell $name] -> value]} {
        error "flint12t__$name has no $attribute"
    }
    return $value
}

# return a table's values, row by row in one list
proc lib_table {name table} {
    set text [lib_cell $name]
    set start [string first "$table (" $text]
    set first [string first "values(" $text $start]
    set last [string first ");" $text $first]
    return [regexp -all -inline {[-0-9.]+} [string range $text $first $last]]
}

# describe a figure outside its bounds, or return nothing
proc between {name value low high} {
    if {$value >= $low && $value <= $high} {
        return {}
    }
    return [list "$name = $value, outside $low to $high"]
}

# run the script in an empty scratch folder, return its status, last line and the files it left
# The folder is also its working folder, because a library run without OUTPUT writes there.
proc run_char {arguments} {
    set folder [file join $::base flint12t_char_[pid]]
    file delete -force $folder
    file mkdir $folder
    set saved [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] $::script {*}$arguments < /dev/null 2>@1} output]
    cd $saved
    set left [glob -nocomplain -directory $folder -tails .* *]
    set left [lsearch -all -inline -not -regexp $left {^\.\.?$}]
    file delete -force $folder
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end] $left]
}

# ngspice output
test parse-good {a whole log gives every figure of both points and both leakage states} -body {
    char::parse [case char_good.out] 2
} -result {points {1 {delay1 1.40837e-11 slew1 8.50723e-12 delay2 2.57775e-11 slew2 2.12475e-11 energy1 -6.57492e-16 energy2 8.89954e-15 charge1 4.62437e-15 charge2 -4.62457e-15 end1 -5.59129e-6 end2 1.8} 2 {delay1 1.69521e-11 slew1 1.20223e-11 delay2 3.24823e-11 slew2 2.99938e-11 energy1 -5.72828e-16 energy2 1.17282e-14 charge1 4.62388e-15 charge2 -4.62383e-15 end1 -3.47083e-6 end2 1.8}} leakage {0 2.04972e-13 1 2.70778e-12}}

test parse-built {the built inv_1 log at tt gives all 77 points} -body {
    dict size [dict get [logged inv_1] points]
} -result 77

test parse-garbled {a value that is not a number fails} -body {
    char::parse [case char_garbled.out] 2
} -returnCodes error -result {char: point 2: delay1 = '1.2.3E-11' is not a number}

test parse-unknown-field {a figure the deck never prints fails} -body {
    char::parse [case char_unknown_field.out] 2
} -returnCodes error -match glob -result {char: unknown figure power2 in: point 2 *}

test parse-index-word {a point index that is not a number fails} -body {
    char::parse [case char_index_word.out] 2
} -returnCodes error -match glob -result {char: unreadable point line: point two *}

test parse-index-range {a point index past the count fails} -body {
    char::parse [case char_index_range.out] 2
} -returnCodes error -match glob -result {char: unreadable point line: point 3 *}

test parse-twice {a point printed twice fails} -body {
    char::parse [case char_twice.out] 2
} -returnCodes error -result {char: point 1 printed twice}

test parse-empty-value {an empty value from a failed meas fails, never reads as zero} -body {
    char::parse [case char_empty_value.out] 2
} -returnCodes error -result {char: point 2 has no value for delay1}

test parse-missing-field {a field left out fails} -body {
    char::parse [case char_missing_field.out] 2
} -returnCodes error -result {char: point 2 has no value for slew2}

test parse-missing-point {a point left out fails} -body {
    char::parse [case char_missing_point.out] 2
} -returnCodes error -result {char: no figures for point 2 of 2}

test parse-missing-leakage {a leakage state left out fails} -body {
    char::parse [case char_missing_leakage.out] 2
} -returnCodes error -result {char: no leakage for A=1}

test parse-error-line {an Error line fails even where the figures look whole} -body {
    char::parse [case char_error.out] 2
} -returnCodes error -result {char: ngspice: Error: measure  delay2  trig(TARG) : out of interval}

test parse-failed-line {a failed meas fails even where the figures look whole} -body {
    char::parse [case char_failed.out] 2
} -returnCodes error -result {char: ngspice: meas tran end2 find v(y) at=0.885207n failed!}

test parse-no-done {a log that stops before the done line fails} -body {
    char::parse [case char_no_done.out] 2
} -returnCodes error -result {char: ngspice did not reach the end of the deck}

test parse-empty {an empty log fails} -body {
    char::parse [case char_empty.out] 2
} -returnCodes error -result {char: no figures for point 1 of 2}

# grid ends
set loads [grid::loads $inv Y]
set largest [lindex $loads end]

test grid-slew-below {a slew just under 0.01 ns is refused} -body {
    grid::check 0.0099 0.01 $loads
} -returnCodes error -result {grid: input slew 0.0099 ns is outside 0.01 to 1.5 ns}

test grid-slew-above {a slew just over 1.5 ns is refused} -body {
    grid::check 1.5001 0.01 $loads
} -returnCodes error -result {grid: input slew 1.5001 ns is outside 0.01 to 1.5 ns}

test grid-load-below {a load just under 0.0005 pF is refused} -body {
    grid::check 0.01 0.00049 $loads
} -returnCodes error -result {grid: load 0.00049 pF is outside 0.0005 to 0.14 pF}

test grid-load-above {a load just over the cell's largest is refused} -body {
    grid::check 0.01 [expr {$largest + 0.0002}] $loads
} -returnCodes error -match glob -result {grid: load 0.1402* pF is outside 0.0005 to 0.14 pF}

test grid-ends {the four ends of the grid pass} -body {
    lmap {slew load} [list 0.01 0.0005 0.01 $largest 1.5 0.0005 1.5 $largest] {
        grid::check $slew $load $loads
    }
} -result {{} {} {} {}}

# deck
test deck-index-order {points out of order are refused, because the loop indexes its lists by point} -body {
    set points [lrange [char::plan $inv Y] 0 2]
    char::deck $inv $tt [file join $root build extracted flint12t__inv_1.spice] [lreverse $points]
} -returnCodes error -result {char: point 1 of the list has index 3}

# greatest value
test greatest-ascending {the greater of two ascending values} -body {
    char::greatest {1 2}
} -result 2

test greatest-descending {the greater of two descending values} -body {
    char::greatest {2 1}
} -result 2

test greatest-middle {the greatest in the middle of three} -body {
    char::greatest {1 3 2}
} -result 3

test greatest-empty {an empty list fails} -body {
    char::greatest {}
} -returnCodes error -result {char: no values to take the greatest of}

# raw figures of inv_1 at tt, taken from two points of a built log
set points [lrange [char::plan $inv Y] 16 17]
set raw {
    points {
        17 {delay1 3.99988e-11 slew1 2.57289e-11 delay2 6.8048e-11 slew2 5.33235e-11 energy1 -8.29746e-16
            energy2 1.86481e-14 charge1 4.62815e-15 charge2 -4.62808e-15 end1 -2.48475e-07 end2 1.8}
        18 {delay1 5.96918e-11 slew1 4.7233e-11 delay2 1.12626e-10 slew2 1.15525e-10 energy1 -6.15367e-16
            energy2 3.80944e-14 charge1 4.62728e-15 charge2 -4.62723e-15 end1 -1.19929e-07 end2 1.8}
    }
    leakage {0 2.04972e-13 1 2.70778e-12}
}

# run char::figures on the raw figures with some of them changed
proc inv_figures {args} {
    set changed $::raw
    foreach {path value} $args {
        dict set changed {*}$path $value
    }
    return [char::figures $::inv $::tt $::points $changed 0]
}

test figures-no-reference {points on the grid that miss the reference point fail} -body {
    char::figures $::inv $::tt $::points $::raw
} -returnCodes error -match glob -result {char: no point at the reference slew 0.0531329 ns and load * pF}

test figures-transition-rise {max_transition takes the slowest rising output} -body {
    dict get [inv_figures {points 17 slew2} 3e-10] max_transition
} -result 0.3

test figures-transition-fall {max_transition takes the slowest falling output} -body {
    dict get [inv_figures {points 17 slew1} 4e-10] max_transition
} -result 0.4

test figures-rail-fall {an output that falls short of ground fails} -body {
    inv_figures {points 17 end1} 0.05
} -returnCodes error -result {char: point 17: the output ends at 0.05 V after input edge 1, not within 2.0% of 0.0 V}

test figures-rail-rise {an output that rises short of VDD fails} -body {
    inv_figures {points 18 end2} 1.75
} -returnCodes error -result {char: point 18: the output ends at 1.75 V after input edge 2, not within 2.0% of 1.8 V}

test figures-negative-leakage {a negative leakage fails} -body {
    inv_figures {leakage 0} -1e-12
} -returnCodes error -result {char: leakage at A=0 is negative: -1e-12 W}

test figures-absurd-delay {a delay over 1 us fails} -body {
    inv_figures {points 18 delay2} 2e-6
} -returnCodes error -result {char: point 18: delay2 = 2e-6 s is out of range}

# hand figures at tt, slew 0.01 ns and the largest load, which is point 7
proc hand_energy {name rise load} {
    set fall [expr {3 - $rise}]
    set swing_pj [expr {$load * 1.8 * 1.8}]
    set figures [dict get [logged $name] points 7]
    set rise_pj [expr {[dict get $figures energy$rise] * 1e12}]
    set fall_pj [expr {[dict get $figures energy$fall] * 1e12}]
    set rise_power [lindex [lib_table $name rise_power] 6]
    concat [between "energy$rise / CV2" [expr {$rise_pj / $swing_pj}] 1.0 1.15] \
        [between "energy$fall / CV2" [expr {$fall_pj / $swing_pj}] -inf 0.05] \
        [between "(rise_power + CV2) / energy$rise" [expr {($rise_power + $swing_pj) / $rise_pj}] 0.995 1.005]
}

test hand-energy-inv {inv_1 draws C*VDD^2 on its rising output, edge 2, and rise_power is the rest} -body {
    hand_energy inv_1 2 0.14
} -result {}

test hand-energy-buf {buf_2 draws C*VDD^2 on its rising output, edge 1, and rise_power is the rest} -body {
    hand_energy buf_2 1 0.28
} -result {}

test hand-capacitance {inv_1's rise_capacitance is |charge1| / VDD at the reference point} -body {
    lassign $grid::reference slew_index load_index
    set reference [expr {$slew_index * $grid::points + $load_index + 1}]
    set charge_pc [expr {abs([dict get [logged inv_1] points $reference charge1]) * 1e12}]
    between "rise_capacitance * VDD / |charge1|" [expr {[lib_value inv_1 rise_capacitance] * 1.8 / $charge_pc}] 0.999 1.001
} -result {}

# corners against the specification's limits
test corners-limits {char.tcl's corners are those of signoff/flint12t.limits.toml} -body {
    set reader {import sys, tomllib; [print(c["name"], c["process"], c["vdd"], c["temp"]) for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]]}
    set limits [lmap {name process vdd temp} [exec python3 -c $reader [file join $root signoff flint12t.limits.toml]] {
        list $name $process [format %.3f $vdd] [format %g $temp]
    }]
    set ours [lmap {name settings} $char::corners {
        list $name [dict get $settings process] [format %.3f [dict get $settings vdd]] [format %g [dict get $settings temp]]
    }]
    expr {$ours eq $limits ? "same" : "char.tcl {$ours}, limits {$limits}"}
} -result same

# script runs
test run-unknown-corner {a corner that does not exist fails and writes nothing} -body {
    list {*}[run_char [list $specfile nokit_corner inv_1 out.lib]] [file exists [file join $root build char nokit_corner]]
} -result {1 {char: unknown corner nokit_corner, expected one of tt_025C_1v80 ss_100C_1v60} {} 0}

test run-too-few {a cell run without its cell fails and writes nothing} -body {
    run_char [list $specfile $tt out.lib]
} -match glob -result {1 {char: usage: *} {}}

test run-library-unknown-corner {a library of a corner that does not exist fails and writes nothing} -body {
    run_char [list library nokit_corner out.lib [file join $root build char $tt inv_1 cell.lib]]
} -result {1 {char: unknown corner nokit_corner, expected one of tt_025C_1v80 ss_100C_1v60} {}}

test run-library-no-groups {a library run without cell groups fails and writes nothing} -body {
    run_char [list library $tt out.lib]
} -match glob -result {1 {char: usage: *} {}}

test run-library-no-output {a library run without its output fails and writes nothing} -body {
    run_char [list library $tt]
} -match glob -result {1 {char: usage: *} {}}

# count failures first, since cleanupTests resets the counts
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
