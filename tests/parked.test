# flint12t parked bench tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set bench [file join $root benches parked.tcl]
source $bench

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base flint12t_parked_[pid]]
file delete -force $scratch
file mkdir $scratch

# a made-up cell with one input, as the logs in tests/cases have it
set small [list [dict create name flint12t__tl1_1t1_1 weights {1}]]

# read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# return the states and parks of the small cell from a log in tests/cases
proc small_result {name} {
    set plan [parked::schedule 10e-3 0.01]
    set figures [tlbench::figures [slurp [file join $::cases $name]]]
    return [lindex [parked::collect $plan $::small $figures] 0]
}

# return a state record with only what the picks read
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

# worst-of pick
test worst-later {the larger current wins when it comes second} -body {
    dict get [parked::worst [list [state low 2e-12] [state high 5e-12]]] level
} -result high

test worst-earlier {the larger current wins when it comes first} -body {
    dict get [parked::worst [list [state high 5e-12] [state low 2e-12]]] level
} -result high

test worst-none {no states is refused} -body {
    parked::worst {}
} -returnCodes error -result {bench: no parked states to pick the worst from}

# mean at a level
test mean-level {the mean takes only the states at its level} -body {
    format %.3g [parked::mean [list [state low 2e-12] [state high 50e-12] [state low 4e-12] [state low 9e-12]] low]
} -result 5e-12

test mean-none {a level with no states is refused} -body {
    parked::mean [list [state low 2e-12]] high
} -returnCodes error -result {bench: no parked states with CLK high}

# holding Q
proc park {stored qmin qmax} {
    return [dict create level high stored $stored qmin $qmin qmax $qmax hold 0]
}

test holds-both {Q at its rails in both parks holds} -body {
    parked::holds [list [park 0 -0.001 0.01] [park 1 1.79 1.801]] 1.8
} -result 1

test holds-one-inside {a 1 that sags to just above 90% of VDD still holds} -body {
    parked::holds [list [park 1 1.621 1.8]] 1.8
} -result 1

test holds-one-past {a 1 that sags to just under 90% of VDD fails} -body {
    parked::holds [list [park 0 0 0] [park 1 1.619 1.8]] 1.8
} -result 0

test holds-zero-inside {a 0 that rises to just under 10% of VDD still holds} -body {
    parked::holds [list [park 0 0 0.179]] 1.8
} -result 1

test holds-zero-past {a 0 that rises to just over 10% of VDD fails, in either order} -body {
    list [parked::holds [list [park 0 0 0.181] [park 1 1.8 1.8]] 1.8] \
        [parked::holds [list [park 1 1.8 1.8] [park 0 0 0.181]] 1.8]
} -result {0 0}

# hold switches
test hold-trace {a trace of hold-switch current passes} -body {
    parked::check_hold cell [list [state low 4e-12]] [list [dict create level high stored 1 hold 3.7e-15]]
} -result {}

test hold-inside {a hold current just under a hundredth of the least current passes} -body {
    parked::check_hold cell [list [state low 4e-12] [state high 9e-12]] [list [dict create level high stored 1 hold 3.9e-14]]
} -result {}

test hold-closed {a hold current just over a hundredth of the least current fails} -body {
    parked::check_hold cell [list [state low 4e-12] [state high 9e-12]] [list [dict create level high stored 1 hold 4.1e-14]]
} -returnCodes error -match glob -result {bench: cell: the hold switches carry 4.1e-14 A with CLK high and 1 stored*}

# made-up logs
test log-figures {the small log gives the hand-calculated figures} -body {
    # low: (10 + 12 + 14 + 8) / 4 = 11 pA, high: (5 + 6 + 30 + 7) / 4 = 12 pA, worst 30 pA
    set figures [parked::summary [small_result parked_good.out] low 1.8]
    dict map {name value} $figures { format %.6g $value }
} -result {holds_tl1_1t1_1 1 worst_over_idle_tl1_1t1_1 2.72727 leak_low_nA_tl1_1t1_1 0.011 leak_high_nA_tl1_1t1_1 0.012}

test log-idle-high {with CLK idle high the ratio is over the high mean} -body {
    # 30 / 12
    format %.6g [dict get [parked::summary [small_result parked_good.out] high 1.8] worst_over_idle_tl1_1t1_1]
} -result 2.5

test log-worst-state {the worst state is CLK high after a stored 1 with the input low} -body {
    set worst [parked::worst [dict get [small_result parked_good.out] states]]
    list [dict get $worst level] [dict get $worst stored] [dict get $worst bits] [dict get $worst sl]
} -result {high 1 0 0.45}

test log-missing {a log without one figure fails} -body {
    small_result parked_missing.out
} -returnCodes error -result {bench: no figure c1_high_1_s0_supply}

test log-garbled {a garbled figure fails} -body {
    small_result parked_garbled.out
} -returnCodes error -result {bench: figure c1_high_1_s0_supply = '3.0.0E-11' is not a number}

test log-flip {a log whose Q sags with CLK high fails holds} -body {
    dict get [parked::summary [small_result parked_flip.out] low 1.8] holds_tl1_1t1_1
} -result 0

# sequence
test order-states {a park takes every state once, all inputs flipping first} -body {
    list [parked::order 3 1] [parked::order 3 0]
} -result {{0 1 2 3 4 5 6 7} {7 6 5 4 3 2 1 0}}

test windows-share {each of the 8 states of a 10 ms park holds 1.25 ms} -body {
    set plan [parked::schedule 10e-3 0.01]
    set windows [parked::windows [lindex [dict get $plan parks] 0] 3 10e-3]
    lsort -unique [lmap window $windows { format %.6g [expr {[dict get $window to] - [dict get $window from]}] }]
} -result 0.00125

test defaults {the park lasts 10 ms and CLK idles high unless set} -body {
    list $parked::park_ms $parked::idle_clk
} -result {10 high}

test sequence-r2 {after a stored 1 with CLK parked high, every input falls at once} -body {
    set plan [parked::schedule 10e-3 0.01]
    set park [lsearch -inline -regexp [dict get $plan parks] {level high stored 1}]
    set begin [dict get $park begin]
    set result [level_at [dict get $plan clock] $begin]
    for {set position 0} {$position < 5} {incr position} {
        set points [parked::input_points $plan 5 $position]
        lappend result [level_at $points [expr {$begin - 1e-9}]] [level_at $points [expr {$begin + 1e-9}]]
    }
    set result
} -result {VDD VDD 0 VDD 0 VDD 0 VDD 0 VDD 0}

# short real run of tl3_111t2_1 at tt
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

# return the supply current of a state from the bench's table, in nA
proc table_supply {folder level stored state} {
    foreach line [lrange [split [string trim [slurp [file join $folder parked_states.csv]]] \n] 1 end] {
        set fields [split $line ,]
        if {[lrange $fields 1 3] eq [list $level $stored $state]} {
            return [lindex $fields 5]
        }
    }
    error "no state $level $stored $state in the table"
}

test run-unknown-cell {a netlist without the cell fails before ngspice runs} -body {
    run_bench [file join $scratch wrong] [file join $cases drive_buf.cdl] $cell
} -match glob -result {1 {} {bench: *drive_buf.cdl has no subcircuit flint12t__tl3_111t2_1}}

test run-figures {a 10 ms park of tl3_111t2_1 at tt prints the four figures and holds} -body {
    lassign [run_bench [file join $scratch real] $cdl $cell] status output
    puts "parked: tl3_111t2_1 at tt printed [llength [split [string trim $output] \n]] lines"
    set figures [dict create]
    foreach line [split $output \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    list $status [dict keys $figures] [dict get $figures holds_tl3_111t2_1] \
        [expr {[dict get $figures worst_over_idle_tl3_111t2_1] >= 1 && [dict get $figures worst_over_idle_tl3_111t2_1] <= 10}]
} -result {0 {holds_tl3_111t2_1 worst_over_idle_tl3_111t2_1 leak_low_nA_tl3_111t2_1 leak_high_nA_tl3_111t2_1} 1 1}

test run-against-op {parked currents agree with DC operating points of the bare cell within 2%} -body {
    # CLK low with a 0 stored and CLK high with a 1 stored, all inputs low
    set deck [join [list "* parked cross-check" ".include $header" ".include $cdl" \
        "x1 0 0 0 0 q1 0 0 vpb1 vpwr1 $cell" "vpwr1 vpwr1 0 1.8" "vpb1 vpb1 0 1.8" \
        "x2 0 0 0 clk2 q2 0 0 vpb2 vpwr2 $cell" "vpwr2 vpwr2 0 1.8" "vpb2 vpb2 0 1.8" "vclk2 clk2 0 1.8" \
        ".nodeset v(x1.lq)=0 v(x1.lqb)=1.8 v(q1)=0 v(x2.sl)=0 v(x2.sr)=1.8 v(x2.lq)=1.8 v(x2.lqb)=0 v(q2)=1.8" \
        ".control" "op" \
        "echo \"figure low_0 = \$&i(vpwr1) \$&i(vpb1)\"" "echo \"figure high_1 = \$&i(vpwr2) \$&i(vpb2)\"" \
        "echo \"figure q = \$&v(q1) \$&v(q2)\"" ".endc" ".end" ""] \n]
    set text [tlbench::simulate [file join $scratch op] $deck]
    set result {}
    foreach {name level stored} {low_0 low 0 high_1 high 1} {
        regexp "figure $name = (\\S+) (\\S+)" $text -> vpwr vpb
        set op_nA [expr {-1e9 * ($vpwr + $vpb)}]
        set bench_nA [table_supply [file join $scratch real] $level $stored 0]
        lappend result [expr {abs($bench_nA - $op_nA) < 0.02 * $op_nA}]
    }
    regexp {figure q = (\S+) (\S+)} $text -> q1 q2
    lappend result [expr {$q1 < 0.1}] [expr {$q2 > 1.7}]
} -result {1 1 1 1}

file delete -force $scratch

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
