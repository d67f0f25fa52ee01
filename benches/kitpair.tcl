# flint12t kit pair leakage bench

source [file join [file dirname [file normalize [info script]]] parked.tcl]

namespace eval kitpair {
    variable kit_prefix sky130_fd_sc_hd__
    variable extracted [file join $tlbench::root build extracted]

    # kit runs: the pair, then each of its cells alone
    variable parts {pair majority flop}
    variable cells {majority maj3_1 flop dfxtp_1}

    # The pair and its cells apart agree within 1.9% at tt and ss; 10% still fails a run that loses maj3_1, 27% of the pair.
    variable apart_share 0.10

    variable q_load 5f
}

# Return the path of a kit cell's extracted netlist, or fail when it is missing
proc kitpair::netlist {cell {folder ""}} {
    variable kit_prefix
    variable extracted
    if {$folder eq ""} {
        set folder $extracted
    }
    set path [file join $folder $kit_prefix$cell.spice]
    if {![file readable $path]} {
        tlbench::fail "no extracted netlist $path for $kit_prefix$cell; make all writes it with signoff extract"
    }
    if {![dict exists [tlbench::subckts $path] $kit_prefix$cell]} {
        tlbench::fail "$path has no subcircuit $kit_prefix$cell"
    }
    return $path
}

# Return the ports of a kit cell in its netlist
proc kitpair::ports {path cell} {
    variable kit_prefix
    return [dict get [tlbench::subckts $path] $kit_prefix$cell ports]
}

# Return an instance line that wires each port to a node
proc kitpair::instance {label subckt ports nodes} {
    if {[lsort $ports] ne [lsort [dict keys $nodes]]} {
        tlbench::fail "$subckt has ports {$ports}, the bench wires {[dict keys $nodes]}"
    }
    set line $label
    foreach port $ports {
        append line " [dict get $nodes $port]"
    }
    return "$line $subckt"
}

# Return 1 when at least two of three bits are 1
proc kitpair::majority {bits} {
    return [expr {[tcl::mathop::+ {*}$bits] >= 2}]
}

# Return the PWL points of the flop's D run alone: the stored value at each
# load, then the majority of each window's inputs, VDD standing for the supply
proc kitpair::d_points {plan} {
    set changes {}
    foreach park [dict get $plan parks] {
        lappend changes [list [dict get $park load] [dict get $park stored]]
        foreach window [parked::windows $park 3 [dict get $plan park_s]] {
            lappend changes [list [dict get $window from] [majority [dict get $window bits]]]
        }
    }

    # ramp only where the level moves
    set level [lindex $changes 0 1]
    set points [list 0 [expr {$level ? "VDD" : 0}]]
    foreach change $changes {
        lassign $change time bit
        if {$bit != $level} {
            lappend points $time [expr {$level ? "VDD" : 0}] [expr {$time + $parked::input_edge}] [expr {$bit ? "VDD" : 0}]
            set level $bit
        }
    }
    return $points
}

# Return the name of a figure of a kit run in a park, and of one of its states
proc kitpair::label {part park quantity {state ""}} {
    set name ${part}_[dict get $park level]_[dict get $park stored]
    if {$state ne ""} {
        append name _s$state
    }
    return ${name}_$quantity
}

# Tell whether a kit run holds the flop, whose Q is bounded over each park
proc kitpair::has_flop {part} {
    return [expr {$part in {pair flop}}]
}

# Return the deck of one kit run: the pair, maj3_1 alone or dfxtp_1 alone
proc kitpair::deck {plan part netlists header vdd} {
    variable kit_prefix
    variable cells
    variable q_load
    set majority [dict get $cells majority]
    set flop [dict get $cells flop]
    set supplies {VGND vgnd VNB vnb VPB vpb VPWR vpwr}
    set lines [list "* flint12t kit pair leakage, $part" ".include $header"]

    # wire the cells of this run
    set body [list "vgnd vgnd 0 0" "vnb vnb 0 0" "vpwr vpwr 0 $vdd" "vpb vpb 0 $vdd"]
    set controls {}
    if {$part in {pair majority}} {
        set path [dict get $netlists majority]
        lappend lines ".include $path"
        set nodes [dict merge $supplies {A a B b C c X x}]
        lappend body [instance xmajority $kit_prefix$majority [ports $path $majority] $nodes]
        foreach pin {A B C} position {0 1 2} {
            set node [string tolower $pin]
            set points [string map [list VDD $vdd] [parked::input_points $plan 3 $position]]
            lappend body "v$node $node 0 pwl(0 0 1 0)"
            lappend controls "alter @v$node\[pwl\] = \[ $points \]"
        }
    }
    if {[has_flop $part]} {
        set path [dict get $netlists flop]
        lappend lines ".include $path"
        set d [expr {$part eq "pair" ? "x" : "d"}]
        set nodes [dict merge $supplies [list CLK clk D $d Q q]]
        lappend body [instance xflop $kit_prefix$flop [ports $path $flop] $nodes] \
            "cq q 0 $q_load" "vclk clk 0 pwl(0 0 1 0)"
        lappend controls [tlbench::clock [dict get $plan clock] $vdd]
        if {$part eq "flop"} {
            lappend body "vd d 0 pwl(0 0 1 0)"
            lappend controls "alter @vd\[pwl\] = \[ [string map [list VDD $vdd] [d_points $plan]] \]"
        }
    }
    lappend lines "" {*}$body "" ".control" {*}$controls

    # step at most a twentieth of a window, as the parked bench does
    set step [expr {[dict get $plan park_s] / 8.0 / $parked::window_steps}]
    lappend lines "tran $step [dict get $plan stop] 0 $step" "let supply = -(i(vpwr) + i(vpb))"

    # average each state once settled, and bound Q over each park
    foreach park [dict get $plan parks] {
        foreach window [parked::windows $park 3 [dict get $plan park_s]] {
            set name [label $part $park supply [dict get $window state]]
            lappend lines "meas tran $name avg supply from=[dict get $window settled] to=[dict get $window to]" \
                "echo \"figure $name = \$&$name\""
        }
        if {[has_flop $part]} {
            foreach {quantity kind} {qmin min qmax max} {
                set name [label $part $park $quantity]
                lappend lines "meas tran $name $kind v(q) from=[dict get $park begin] to=[dict get $park end]" \
                    "echo \"figure $name = \$&$name\""
            }
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Return the states and parks of a kit run from its figures
proc kitpair::collect {plan part figures} {
    set states {}
    set parks {}
    foreach park [dict get $plan parks] {
        set level [dict get $park level]
        set stored [dict get $park stored]
        foreach window [parked::windows $park 3 [dict get $plan park_s]] {
            set state [dict get $window state]
            lappend states [dict create level $level stored $stored state $state bits [dict get $window bits] \
                supply [tlbench::figure $figures [label $part $park supply $state]]]
        }
        if {[has_flop $part]} {
            lappend parks [dict create level $level stored $stored \
                qmin [tlbench::figure $figures [label $part $park qmin]] \
                qmax [tlbench::figure $figures [label $part $park qmax]]]
        }
    }
    return [dict create part $part states $states parks $parks]
}

# Return the mean supply current of the states at one CLK level, failing unless it is above 0
proc kitpair::mean {what states level} {
    set mean [parked::mean $states $level]
    if {$mean <= 0} {
        tlbench::fail "$what: the mean parked current with CLK $level is [format %.3g $mean] A"
    }
    return $mean
}

# Return the level with the lower mean and that mean, the first of equals
proc kitpair::lower {means} {
    set result {}
    dict for {level mean} $means {
        if {$result eq "" || $mean < [lindex $result 1]} {
            set result [list $level $mean]
        }
    }
    if {$result eq ""} {
        tlbench::fail "no kit means to pick the lower from"
    }
    return $result
}

# Return the signed difference of the sum apart from the pair, as a share of
# the pair, failing when it is past apart_share
proc kitpair::check_apart {level pair apart} {
    variable apart_share
    set difference [expr {($apart - $pair) / $pair}]
    if {abs($difference) > $apart_share} {
        tlbench::fail [format "kit pair with CLK %s: the cells run apart draw %.4g pA against %.4g pA as a pair, %+.1f%%, past the %g%% allowed" \
            $level [expr {1e12 * $apart}] [expr {1e12 * $pair}] [expr {100 * $difference}] [expr {100 * $apart_share}]]
    }
    return $difference
}

# Return the figures of the comparison from the cell's idle mean and the three kit runs
proc kitpair::summary {cell_mean runs vdd} {
    variable cells
    if {$cell_mean <= 0} {
        tlbench::fail "the threshold cell's mean parked current at its idle level is [format %.3g $cell_mean] A"
    }
    foreach part {pair flop} {
        if {![parked::holds [dict get $runs $part parks] $vdd]} {
            tlbench::fail "kit $part: dfxtp_1's Q left its stored value in a park, so the states are not the ones named"
        }
    }

    # take each run's mean at both levels
    set means [dict create]
    dict for {part run} $runs {
        foreach level $parked::levels {
            dict set means $part $level [mean "kit $part" [dict get $run states] $level]
        }
    }

    # hold the pair to its cells apart at both levels
    set widest 0.0
    foreach level $parked::levels {
        set apart [expr {[dict get $means majority $level] + [dict get $means flop $level]}]
        set difference [check_apart $level [dict get $means pair $level] $apart]
        if {abs($difference) >= abs($widest)} {
            set widest $difference
        }
    }

    lassign [lower [dict get $means pair]] level kit_mean
    return [dict create \
        leak_ratio [expr {$cell_mean / $kit_mean}] \
        cell_pA [expr {1e12 * $cell_mean}] \
        kit_pA [expr {1e12 * $kit_mean}] \
        kit_low_pA [expr {1e12 * [dict get $means pair low]}] \
        kit_high_pA [expr {1e12 * [dict get $means pair high]}] \
        kit_apart_pA [expr {1e12 * ([dict get $means majority $level] + [dict get $means flop $level])}] \
        [dict get $cells majority]_pA [expr {1e12 * [dict get $means majority $level]}] \
        [dict get $cells flop]_pA [expr {1e12 * [dict get $means flop $level]}] \
        apart_diff_pct [expr {100 * $widest}]]
}

# Write every state of the kit runs to a CSV file in the folder
proc kitpair::write_table {folder runs} {
    set channel [open [file join $folder kitpair_states.csv] w]
    puts $channel "part,clk,stored,state,inputs,supply_pA"
    dict for {part run} $runs {
        foreach record [dict get $run states] {
            dict with record {
                puts $channel [format "%s,%s,%d,%d,%s,%.6g" $part $level $stored $state [join $bits ""] [expr {1e12 * $supply}]]
            }
        }
    }
    close $channel
}

# Run the cell and the kit pair and print the comparison
proc kitpair::main {arguments} {
    variable parts
    variable cells
    if {[llength $arguments] != 1} {
        tlbench::fail "usage: tclsh benches/kitpair.tcl CELL"
    }
    set name [lindex $arguments 0]
    set entry [tlbench::cell $name]
    if {[dict get $entry weights] ne {1 1 1} || [dict get $entry threshold] != 2} {
        tlbench::fail "$name is not a three-input majority, so maj3_1 does not stand for it"
    }

    # read the settings as the parked bench does
    set vdd [tlbench::number vdd 1.8]
    set header [file normalize [tlbench::setting header ""]]
    set netlist [file normalize [tlbench::setting netlist ""]]
    set folder [file normalize [tlbench::setting dir [file join $tlbench::root build kitpair]]]
    set slew_ns [tlbench::number clk_slew_ns $parked::clk_slew_ns]
    set park [tlbench::number park_ms $parked::park_ms]
    set idle [tlbench::setting idle_clk $parked::idle_clk]
    if {$idle ni $parked::levels} {
        tlbench::fail "SIGNOFF_IDLE_CLK is '$idle', not low or high"
    }
    if {$park <= 0} {
        tlbench::fail "SIGNOFF_PARK_MS is $park, not above 0"
    }

    # find both kit netlists before anything runs
    set netlists [dict map {part cell} $cells { netlist $cell }]

    set plan [parked::schedule [expr {$park * 1e-3}] $slew_ns]
    puts stderr "kitpair: $name against maj3_1 into dfxtp_1, $park ms a park, idle CLK $idle, in $folder"

    # park the threshold cell with the parked bench
    set start [clock seconds]
    set threshold [list [dict create name $name weights [dict get $entry weights]]]
    set place [file join $folder cell]
    set text [tlbench::simulate $place [parked::deck $plan $threshold $header $netlist $vdd]]
    set result [lindex [parked::collect $plan $threshold [tlbench::figures $text]] 0]
    parked::write_tables $place [list $result]
    parked::check_hold [parked::short $name] [dict get $result states] [dict get $result parks]
    set cell_mean [parked::mean [dict get $result states] $idle]
    puts stderr [format "kitpair: %s parked at %.4g pA with CLK %s, %d s" \
        [parked::short $name] [expr {1e12 * $cell_mean}] $idle [expr {[clock seconds] - $start}]]

    # park the pair and each of its cells alone
    set runs [dict create]
    foreach part $parts {
        set start [clock seconds]
        set text [tlbench::simulate [file join $folder $part] [deck $plan $part $netlists $header $vdd]]
        dict set runs $part [collect $plan $part [tlbench::figures $text]]
        puts stderr "kitpair: kit $part run, [expr {[clock seconds] - $start}] s"
    }
    write_table $folder $runs

    dict for {figure value} [summary $cell_mean $runs $vdd] {
        puts [format "%s = %.6g" $figure $value]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {kitpair::main $argv} message options]} {
        if {[dict get $options -errorcode] eq {FLINT BENCH}} {
            puts stderr $message
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
