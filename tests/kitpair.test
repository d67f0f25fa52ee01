# flint12t kit pair bench tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root benches kitpair.tcl]
source $bench

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base flint12t_kitpair_[pid]]
file delete -force $scratch
file mkdir $scratch

set plan [parked::schedule 10e-3 0.01]

# read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The kitpair_*.out logs hold the figure lines of a real signoff sim of the
# bench at tt_025C_1v80, and the garbled, missing and lost cases are copies
# of them with one line edited.
proc run_of {part name} {
    return [kitpair::collect $::plan $part [tlbench::figures [slurp [file join $::cases $name]]]]
}

# return the three kit runs of the real logs, the flop's from the named case
proc real_runs {{flop kitpair_flop.out}} {
    return [dict create pair [run_of pair kitpair_pair.out] majority [run_of majority kitpair_majority.out] \
        flop [run_of flop $flop]]
}

# return a state record with only what the means read
proc state {level supply} {
    return [dict create level $level stored 0 state 0 supply $supply]
}

# return the level of a PWL list at a time, VDD standing for the supply
proc level_at {points time} {
    set level [lindex $points 1]
    foreach {at value} $points {
        if {$at > $time} {
            break
        }
        set level $value
    }
    return $level
}

# ngspice figures
test log-pair {the pair's real log gives every state and park} -body {
    set run [run_of pair kitpair_pair.out]
    list [llength [dict get $run states]] [llength [dict get $run parks]] \
        [format %.6g [expr {1e12 * [parked::mean [dict get $run states] high]}]]
} -result {32 4 12.0392}

test log-garbled {a garbled figure fails} -body {
    run_of pair kitpair_garbled.out
} -returnCodes error -result {bench: figure pair_high_1_s3_supply = '1.65.93E-11' is not a number}

test log-missing {a log without one state's figure fails} -body {
    run_of pair kitpair_missing.out
} -returnCodes error -result {bench: no figure pair_low_1_s6_supply}

test log-majority-no-q {the majority run reads no Q} -body {
    llength [dict get [run_of majority kitpair_majority.out] parks]
} -result 0

# mean over states
test mean-hand {the mean of two states at a level is their hand sum over two} -body {
    # (3 + 5) / 2 = 4 pA; the low state is left out
    format %.6g [expr {1e12 * [kitpair::mean kit [list [state high 3e-12] [state low 40e-12] [state high 5e-12]] high]}]
} -result 4

test mean-zero {a mean that is not above 0 fails} -body {
    kitpair::mean "kit pair" [list [state high 2e-12] [state high -2e-12]] high
} -returnCodes error -result {bench: kit pair: the mean parked current with CLK high is 0 A}

test mean-negative {a negative mean fails} -body {
    kitpair::mean "kit pair" [list [state low -1e-12]] low
} -returnCodes error -result {bench: kit pair: the mean parked current with CLK low is -1e-12 A}

# lower kit level
test lower-high {the lower high mean wins, listed first or second} -body {
    list [kitpair::lower {low 13e-12 high 12e-12}] [kitpair::lower {high 12e-12 low 13e-12}]
} -result {{high 12e-12} {high 12e-12}}

test lower-low {the lower low mean wins, listed first or second} -body {
    list [kitpair::lower {low 11e-12 high 12e-12}] [kitpair::lower {high 12e-12 low 11e-12}]
} -result {{low 11e-12} {low 11e-12}}

test lower-none {no means is refused} -body {
    kitpair::lower {}
} -returnCodes error -result {bench: no kit means to pick the lower from}

# pair against its cells apart
test apart-inside {cells apart 9.9% above the pair pass} -body {
    format %.3f [kitpair::check_apart high 10e-12 10.99e-12]
} -result 0.099

test apart-past-above {cells apart just over 10% above the pair fail} -body {
    kitpair::check_apart high 10e-12 11.01e-12
} -returnCodes error -result {bench: kit pair with CLK high: the cells run apart draw 11.01 pA against 10 pA as a pair, +10.1%, past the 10% allowed}

test apart-past-below {cells apart just over 10% below the pair fail} -body {
    kitpair::check_apart low 10e-12 8.99e-12
} -returnCodes error -result {bench: kit pair with CLK low: the cells run apart draw 8.99 pA against 10 pA as a pair, -10.1%, past the 10% allowed}

# figures from the real logs
test summary-real {the real logs give the figures of the run they came from} -body {
    set figures [kitpair::summary 5.3379e-12 [real_runs] 1.8]
    dict map {name value} $figures { format %.5g $value }
} -result {leak_ratio 0.44338 cell_pA 5.3379 kit_pA 12.039 kit_low_pA 12.069 kit_high_pA 12.039 kit_apart_pA 11.838 maj3_1_pA 3.3792 dfxtp_1_pA 8.4585 apart_diff_pct -1.8501}

test summary-cell-zero {a cell mean of 0 fails} -body {
    kitpair::summary 0.0 [real_runs] 1.8
} -returnCodes error -result {bench: the threshold cell's mean parked current at its idle level is 0 A}

test summary-q-lost {a flop whose Q sags in a park fails} -body {
    kitpair::summary 5.3379e-12 [real_runs kitpair_flop_lost.out] 1.8
} -returnCodes error -result {bench: kit flop: dfxtp_1's Q left its stored value in a park, so the states are not the ones named}

# kit netlists and wiring
test netlist-missing {a kit netlist that was never extracted fails} -body {
    kitpair::netlist maj3_1 $scratch
} -returnCodes error -match glob -result {bench: no extracted netlist */sky130_fd_sc_hd__maj3_1.spice for sky130_fd_sc_hd__maj3_1; make all writes it with signoff extract}

test netlist-other-cell {a kit netlist without its cell fails} -setup {
    file copy -force [file join $cases drive_buf.cdl] [file join $scratch sky130_fd_sc_hd__dfxtp_1.spice]
} -body {
    kitpair::netlist dfxtp_1 $scratch
} -returnCodes error -match glob -result {bench: *sky130_fd_sc_hd__dfxtp_1.spice has no subcircuit sky130_fd_sc_hd__dfxtp_1}

test instance-ports {a cell with a port the bench does not wire fails} -body {
    kitpair::instance xflop cell {CLK D Q SET_B VPWR} {CLK clk D d Q q VPWR vpwr}
} -returnCodes error -result {bench: cell has ports {CLK D Q SET_B VPWR}, the bench wires {CLK D Q VPWR}}

test instance-order {an instance follows the netlist's port order} -body {
    kitpair::instance xflop cell {Q D CLK} {CLK clk D x Q q}
} -result {xflop q x clk cell}

# sequence
test d-majority {D of the flop alone is the majority of each window's inputs} -body {
    set points [kitpair::d_points $plan]
    set result {}
    foreach window [parked::windows [lindex [dict get $plan parks] 1] 3 10e-3] {
        lappend result [join [dict get $window bits] ""] [level_at $points [dict get $window settled]]
    }
    set result
} -result {000 0 001 0 010 0 011 VDD 100 0 101 VDD 110 VDD 111 VDD}

test d-stored {D of the flop alone takes the stored value at each load} -body {
    set points [kitpair::d_points $plan]
    lmap park [dict get $plan parks] {
        list [dict get $park stored] [level_at $points [expr {[dict get $park load] + 1e-9}]]
    }
} -result {{0 0} {1 VDD} {0 0} {1 VDD}}

# real runs at tt
set cell flint12t__tl3_111t2_1
set cdl [file join $root build views cdl $cell.cdl]
set header [file join $scratch header.spice]
set channel [open $header w]
set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined]
puts $channel ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1"
foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet models_bjt \
        models_diodes models_resistors models_capacitors} {
    puts $channel ".include [file join $kit continuous $name.spice]"
}
puts $channel ".include [file join $kit corners tt.spice]\n.include [file join $kit corners tt specialized_cells.spice]"
puts $channel ".include [file join $kit rescap res_typical__cap_typical.spice]\n.include [file join $kit rescap res_typical__cap_typical__lin.spice]"
puts $channel ".option seed=1 gmin=1e-18\n.temp 25\n.param vdd=1.8"
close $channel

# run the bench as signoff does, return its status, standard output and last line of standard error
proc run_bench {folder netlist arguments} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER $::header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder SIGNOFF_VDD 1.8]
    set errors [file join $::scratch stderr.txt]
    try {
        set status [catch {exec [info nameofexecutable] $::bench {*}$arguments 2> $errors} output]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
    if {$status} {
        set output ""
    }
    return [list $status $output [lindex [split [string trim [slurp $errors]] \n] end]]
}

test run-usage {the bench without a cell fails} -body {
    run_bench [file join $scratch usage] $cdl {}
} -result {1 {} {bench: usage: tclsh benches/kitpair.tcl CELL}}

test run-not-majority {a cell that is not a three-input majority fails before ngspice runs} -body {
    run_bench [file join $scratch other] $cdl flint12t__tl3_211t3_1
} -result {1 {} {bench: flint12t__tl3_211t3_1 is not a three-input majority, so maj3_1 does not stand for it}}

test run-figures {tl3_111t2_1 against the kit pair at tt prints every figure, each above 0 but the difference} -body {
    set folder [file join $scratch real]
    lassign [run_bench $folder $cdl $cell] status output error
    puts "kitpair: run at tt gave status $status, $error"
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    puts "kitpair: $figures"
    set positive [lmap name [lrange [dict keys $figures] 0 end-1] { expr {[dict get $figures $name] > 0} }]
    list $status [dict keys $figures] [lsort -unique $positive] \
        [expr {[dict get $figures kit_pA] == min([dict get $figures kit_low_pA], [dict get $figures kit_high_pA])}] \
        [file exists [file join $folder kitpair_states.csv]]
} -result {0 {leak_ratio cell_pA kit_pA kit_low_pA kit_high_pA kit_apart_pA maj3_1_pA dfxtp_1_pA apart_diff_pct} 1 1 1}

file delete -force $scratch

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
