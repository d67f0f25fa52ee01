# flint12t sense-net coupling tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set check [file join $root benches coupling.tcl]
source $check

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base flint12t_coupling_[pid]]
file delete -force $scratch
file mkdir $scratch

# return the path of a case
proc case {name} {
    return [file join $::cases coupling_$name.spice]
}

# return the rows of a case, one list of sense, moving, both fF and difference each
proc rows {name} {
    return [lmap row [coupling::rows [coupling::read [case $name]]] {
        dict with row {
            list $sense $moving [format %.3f $left] [format %.3f $right] [format %.3f $difference]
        }
    }]
}

# return the last line of a case
proc verdict {name} {
    set netlist [coupling::read [case $name]]
    return [coupling::verdict [dict get $netlist cell] [coupling::rows $netlist]]
}

# return a row with only what the picks read
proc row {sense moving difference} {
    return [dict create sense $sense moving $moving twin - image - difference $difference]
}

# values
test number-units {femto, pico, e-notation and a bare zero give farads} -body {
    lmap text {0.48f 0.26F 4.8e-16 0.00066p 1.2E-16 0 .5f} {format %.4g [coupling::number $text]}
} -result {4.8e-16 2.6e-16 4.8e-16 6.6e-16 1.2e-16 0 5e-16}

test number-garbled {a value with two points or a trailing unit is refused} -body {
    lmap text {0.4.8f 0.48fF f 1e} {catch {coupling::number $text}}
} -result {1 1 1 1}

# clean cells
test clean-rows {a matched cell gives every row, absent couplings as 0 on both sides} -body {
    rows clean
} -result {{sl clkn 0.000 0.000 0.000} {sl clkd 0.480 0.480 0.000} {sl tail 0.000 0.000 0.000} {sl sb 0.420 0.420 0.000} {sl rb 0.000 0.000 0.000} {sl lq 0.000 0.000 0.000} {sl lqb 0.000 0.000 0.000} {inl clkn 0.000 0.000 0.000} {inl clkd 0.000 0.000 0.000} {inl tail 0.660 0.660 0.000} {inl sb 0.100 0.100 0.000} {inl rb 0.000 0.000 0.000} {inl lq 0.000 0.000 0.000} {inl lqb 0.000 0.000 0.000}}

test clean-pass {a matched cell passes} -body {
    verdict clean
} -result {flint12t__tl1_1t1_1: pass, worst twin difference 0.000 fF (sl to clkn, sr to clkn)}

test units {f and e-notation, a split capacitor and a continued value read alike} -body {
    list [lindex [rows units] 1] [lindex [rows units] 9] [verdict units]
} -match glob -result {{sl clkd 0.480 0.480 0.000} {inl tail 0.660 0.660 0.000} {flint12t__tl1_1t1_1: pass, worst twin difference 0.000 fF *}}

test order {capacitors with their terminals in either order are summed} -body {
    list [lindex [rows order] 1] [lindex [rows order] 9]
} -result {{sl clkd 0.480 0.480 0.000} {inl tail 0.660 0.660 0.000}}

test input-ignored {couplings to the inputs, CLK and the supplies are left out} -body {
    verdict input
} -result {flint12t__tl1_1t1_1: pass, worst twin difference 0.000 fF (sl to clkn, sr to clkn)}

# limit
test sl-over {sl 0.051 fF above sr fails} -body {
    list [lindex [rows sl_over] 1] [verdict sl_over]
} -result {{sl clkd 0.531 0.480 0.051} {flint12t__tl1_1t1_1: fail, 1 of 14 twin differences over 0.05 fF, worst 0.051 fF (sl to clkd, sr to clkd)}}

test sr-over {sr 0.051 fF above sl fails} -body {
    list [lindex [rows sr_over] 1] [verdict sr_over]
} -result {{sl clkd 0.480 0.531 0.051} {flint12t__tl1_1t1_1: fail, 1 of 14 twin differences over 0.05 fF, worst 0.051 fF (sl to clkd, sr to clkd)}}

test inside {sl 0.049 fF above sr passes} -body {
    verdict inside
} -result {flint12t__tl1_1t1_1: pass, worst twin difference 0.049 fF (sl to clkd, sr to clkd)}

test one-side {a coupling on one twin alone counts against 0} -body {
    list [lindex [rows one_side] 9] [verdict one_side]
} -result {{inl tail 0.000 0.060 0.060} {flint12t__tl1_1t1_1: fail, 1 of 14 twin differences over 0.05 fF, worst 0.060 fF (inl to tail, inr to tail)}}

test mirror {sb is matched against rb, so sb facing both twins alike fails twice} -body {
    list [lindex [rows same_net] 3] [lindex [rows same_net] 4] [verdict same_net]
} -result {{sl sb 0.420 0.000 0.420} {sl rb 0.000 0.420 0.420} {flint12t__tl1_1t1_1: fail, 2 of 14 twin differences over 0.05 fF, worst 0.420 fF (sl to sb, sr to rb)}}

# worst pick
test worst-first {the largest difference is picked when it comes first} -body {
    dict get [coupling::worst [list [row sl clkd 0.3] [row sl tail 0.1] [row inl sb 0.2]]] moving
} -result clkd

test worst-last {the largest difference is picked when it comes last} -body {
    dict get [coupling::worst [list [row sl clkd 0.1] [row sl tail 0.2] [row inl sb 0.3]]] moving
} -result sb

test worst-none {no rows are refused} -body {
    coupling::worst {}
} -returnCodes error -result {no rows to pick the worst from}

# inputs that can't be checked
test missing-file {a netlist that is not there fails} -body {
    coupling::read [case absent]
} -returnCodes error -result {no such netlist}

test no-twin {a cell without sr fails and names it} -body {
    coupling::rows [coupling::read [case no_twin]]
} -returnCodes error -result {flint12t__tl1_1t1_1 has no net sr, the twin of sl}

test no-moving {a cell without lq fails and names it} -body {
    coupling::rows [coupling::read [case no_moving]]
} -returnCodes error -result {flint12t__tl1_1t1_1 has no net lq}

test garbled {a line that is no statement fails} -body {
    coupling::read [case garbled]
} -returnCodes error -result {line 17 is garbled: 'clkd sr 4.8e-16'}

test bad-value {a capacitor value that does not parse fails} -body {
    coupling::read [case bad_value]
} -returnCodes error -result {line 17: capacitor value '0.4.8f' does not parse}

test resistor {a netlist with resistors is refused} -body {
    coupling::read [case resistor]
} -returnCodes error -result {line 18 is a resistor (R0), and the check reads capacitance-only netlists}

test unended {a netlist cut before .ends fails} -body {
    coupling::read [case unended]
} -returnCodes error -result {subcircuit flint12t__tl1_1t1_1 has no .ends}

# command line

# return the exit status of the command line and its last line of output
proc run {args} {
    set output [file join $::scratch run.out]
    set status 0
    if {[catch {exec [info nameofexecutable] $::check {*}$args > $output 2>@1} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $message
        }
    }
    set channel [open $output]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [list $status [lindex $lines end]]
}

test run-pass {a clean cell exits 0} -body {
    run [case clean]
} -result {0 {flint12t__tl1_1t1_1: pass, worst twin difference 0.000 fF (sl to clkn, sr to clkn)}}

test run-fail {one failing cell among passing ones exits 1} -body {
    run [case clean] [case sr_over] [case inside]
} -result {1 {flint12t__tl1_1t1_1: pass, worst twin difference 0.049 fF (sl to clkd, sr to clkd)}}

test run-missing {a missing netlist exits 1 and says so} -body {
    run [case absent]
} -match glob -result {1 {*coupling_absent.spice: fail, no such netlist}}

test run-nothing {no netlist at all exits 1} -body {
    lindex [run] 0
} -result 1

# Cross-check against Magic's own extraction of the painter's layout, read
# from the .ext file's cap lines (aF), where signoff's netlist comes through
# GDS, renamed nets and its own capacitor lines.

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
set magic [list magic -dnull -noconsole -rcfile [file join $pdk_root $pdk libs.tech magic $pdk.magicrc]]

# return the summed cap lines of a cell extracted in scratch, in fF
proc ext_capacitance {cell} {
    set folder [file join $::scratch $cell]
    file mkdir $folder
    file copy -force [file join $::root build mag $cell.mag] $folder
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel "drc off\nload $cell\nselect top cell\nextract all\nquit -noprompt"
    close $channel
    set start [pwd]
    cd $folder
    try {
        exec {*}$::magic $script < /dev/null > [file join $folder magic.out] 2>@1
    } finally {
        cd $start
    }
    set channel [open [file join $folder $cell.ext]]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach {- from to value} [regexp -all -inline -line {^cap "([^"]+)" "([^"]+)" (\S+)$} $text] {
        set key [lsort [list $from $to]]
        set sum [expr {[dict exists $result $key] ? [dict get $result $key] : 0.0}]
        dict set result $key [expr {$sum + $value * 1e-3}]
    }
    return $result
}

# return the largest difference in fF between a netlist and the .ext over
# every sense and moving net, and the largest coupling among them
proc farthest {netlist ext} {
    set worst 0.0
    set largest 0.0
    foreach sense $coupling::twins {
        foreach net $coupling::moving {
            set key [lsort [list $sense $net]]
            set other [expr {[dict exists $ext $key] ? [dict get $ext $key] : 0.0}]
            set ours [coupling::between $netlist $sense $net]
            set worst [expr {max($worst, abs($ours - $other))}]
            set largest [expr {max($largest, $ours)}]
        }
    }
    return [list $worst $largest]
}

# return a copy of a netlist with every capacitor changed by a command prefix
proc altered {netlist command} {
    set result [dict create]
    dict for {key value} [dict get $netlist capacitance] {
        lassign [{*}$command $key $value] key value
        dict set result [lsort $key] $value
    }
    dict set netlist capacitance $result
    return $netlist
}

# swap sl and sr in a pair of nets
proc swap_twins {key value} {
    return [list [string map {sl sr sr sl} $key] $value]
}

# double a value
proc double {key value} {
    return [list $key [expr {2 * $value}]]
}

foreach name {tl3_111t2_1 tl3_211t3_1} {
    set cell flint12t__$name
    set path [file join $root build extracted $cell.spice]

    test cross-$name "every sense to moving coupling of $name agrees with Magic's .ext within 0.001 fF" -body {
        set netlist [coupling::read $path]
        set ext($name) [ext_capacitance $cell]
        lassign [farthest $netlist $ext($name)] worst largest
        puts [format "coupling: %s, largest coupling %.3f fF, farthest from the .ext %.5f fF" $name $largest $worst]
        list [expr {$largest > 0.1}] [expr {$worst <= 0.001}]
    } -result {1 1}

    test cross-swapped-$name "the cross-check sees sl and sr swapped, or every value doubled, in $name" -body {
        set netlist [coupling::read $path]
        lmap command {swap_twins double} {
            expr {[lindex [farthest [altered $netlist $command] $ext($name)] 0] > 0.1}
        }
    } -result {1 1}
}

file delete -force $scratch

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
