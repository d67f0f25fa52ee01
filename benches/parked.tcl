# flint12t parked-clock bench

source [file join [file dirname [file normalize [info script]]] tl.tcl]

namespace eval parked {
    variable levels {low high}

    # defaults of SIGNOFF_PARK_MS, SIGNOFF_IDLE_CLK and SIGNOFF_CLK_SLEW_NS
    # The idle level is high, because the cells leak about half as much with
    # CLK parked high as with it parked low, and keep Q at both levels.
    variable park_ms 10
    variable idle_clk high
    variable clk_slew_ns 0.01

    # share of each state's window that is averaged, at its end
    variable settled_share 0.25

    # Q keeps its value while it stays within this share of VDD of its rail
    variable rail_share 0.1

    variable input_edge 100e-12

    # steps in the shortest state window, at most
    variable window_steps 20

    # largest hold-switch current allowed, as a share of the least parked current
    variable hold_share 1e-2
}

# Return the short name of a cell, without the library prefix
proc parked::short {name} {
    return [regsub {^flint12t__} $name ""]
}

# Return the parks in the order simulated: each CLK level with each stored value
proc parked::parks {} {
    variable levels
    set result {}
    foreach level $levels {
        foreach stored {0 1} {
            lappend result [dict create level $level stored $stored]
        }
    }
    return $result
}

# Return the input states of a park in the order applied
# A 1 is stored from all inputs high and a 0 from all inputs low. The park
# starts at the opposite corner, so that every input falls at once after a
# stored 1 (review finding R2) and rises at once after a stored 0.
proc parked::order {count stored} {
    set states {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        lappend states $state
    }
    if {!$stored} {
        set states [lreverse $states]
    }
    return $states
}

# Return the bits of an input state, first input first
proc parked::bits {state count} {
    set result {}
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        lappend result [expr {($state >> $index) & 1}]
    }
    return $result
}

# Return the timing of a run: CLK points, and each park's store and park times
# Each park stores its value with one CLK pulse, then holds CLK at its level
# for park_s while every cell steps through all its input states.
proc parked::schedule {park_s slew_ns} {
    set ramp [expr {$slew_ns * 1e-9 / 0.6}]
    set clock {0 0}
    set start 0.0
    set previous low
    set result {}
    foreach park [parks] {
        set level [dict get $park level]

        # lower CLK after a high park
        if {$previous eq "high"} {
            lappend clock $start VDD [expr {$start + $ramp}] 0
        }

        # store with one pulse
        set load [expr {$start + $ramp + 1e-9}]
        set rise [expr {$start + $ramp + 4e-9}]
        lappend clock $rise 0 [expr {$rise + $ramp}] VDD
        if {$level eq "low"} {
            set fall [expr {$rise + $ramp + 3e-9}]
            lappend clock $fall VDD [expr {$fall + $ramp}] 0
        }
        set begin [expr {$start + 3 * $ramp + 10e-9}]
        set end [expr {$begin + $park_s}]

        lappend result [dict merge $park [dict create load $load begin $begin end $end]]
        set start $end
        set previous $level
    }
    set stop [expr {$start + 1e-9}]
    lappend clock $stop [expr {$previous eq "high" ? "VDD" : 0}]
    return [dict create parks $result clock $clock stop $stop park_s $park_s]
}

# Return the windows of a cell with count inputs in one park
proc parked::windows {park count park_s} {
    variable settled_share
    set share [expr {$park_s / double(1 << $count)}]
    set result {}
    set index 0
    foreach state [order $count [dict get $park stored]] {
        set from [expr {[dict get $park begin] + $index * $share}]
        set to [expr {$from + $share}]
        lappend result [dict create state $state bits [bits $state $count] from $from to $to \
            early [expr {$to - 2 * $settled_share * $share}] settled [expr {$to - $settled_share * $share}]]
        incr index
    }
    return $result
}

# Return the PWL points of one input of a cell with count inputs, VDD standing for the supply
proc parked::input_points {plan count position} {
    variable input_edge

    # list every time the input is set
    set changes {}
    foreach park [dict get $plan parks] {
        lappend changes [list [dict get $park load] [dict get $park stored]]
        foreach window [windows $park $count [dict get $plan park_s]] {
            lappend changes [list [dict get $window from] [lindex [dict get $window bits] $position]]
        }
    }

    # ramp only where the level moves
    set level [lindex $changes 0 1]
    set points [list 0 [expr {$level ? "VDD" : 0}]]
    foreach change $changes {
        lassign $change time bit
        if {$bit != $level} {
            lappend points $time [expr {$level ? "VDD" : 0}] [expr {$time + $input_edge}] [expr {$bit ? "VDD" : 0}]
            set level $bit
        }
    }
    return $points
}

# Return the measured quantities of a window and of a park, with the deck's expressions
proc parked::quantities {index} {
    return [dict create \
        window [list supply "supply$index" early "supply$index" sl "v(x$index.sl)" sr "v(x$index.sr)"] \
        park [list qmin "v(q$index)" qmax "v(q$index)" hold "hold$index"]]
}

# Return the name of a figure of cell index in a park, and of one of its states
proc parked::label {index park quantity {state ""}} {
    set name c${index}_[dict get $park level]_[dict get $park stored]
    if {$state ne ""} {
        append name _s$state
    }
    return ${name}_$quantity
}

# Return the deck of a run over cells {name weights}
proc parked::deck {plan cells header netlist vdd} {
    variable window_steps
    set names [lmap cell $cells {dict get $cell name}]
    set count [llength $names]
    set text [tlbench::own_supplies [tlbench::circuit $header $netlist $names $vdd] $count $vdd]
    set lines [list "* flint12t parked bench" $text ".control" [tlbench::clock [dict get $plan clock] $vdd]]

    # set every input
    set widest 0
    set index 0
    foreach cell $cells {
        incr index
        set weights [dict get $cell weights]
        set widest [expr {max($widest, [llength $weights])}]
        for {set position 0} {$position < [llength $weights]} {incr position} {
            set pin [lindex $tlbench::inputs $position]
            set points [string map [list VDD $vdd] [input_points $plan [llength $weights] $position]]
            lappend lines "alter @vin${index}_$pin\[pwl\] = \[ $points \]"
        }
    }

    # step at most a twentieth of the shortest window
    set step [expr {[dict get $plan park_s] / double(1 << $widest) / $window_steps}]
    lappend lines "tran $step [dict get $plan stop] 0 $step"

    # Take the hold switches' current off each cell's supply current. Open,
    # each still passes VDD / roff from VPWR into inl or inr, about 2 fA, which
    # is near a thousandth of a cell's parked current at tt.
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "let hold$index = abs(i(v.x$index.vholdl)) + abs(i(v.x$index.vholdr))" \
            "let supply$index = -(i(vpwr$index) + i(vpb$index)) + i(v.x$index.vholdl) + i(v.x$index.vholdr)"
    }

    # average each state once settled, and bound Q over each park
    set index 0
    foreach cell $cells {
        incr index
        set pins [llength [dict get $cell weights]]
        set quantities [quantities $index]
        foreach park [dict get $plan parks] {
            foreach window [windows $park $pins [dict get $plan park_s]] {
                set state [dict get $window state]
                foreach {quantity expression} [dict get $quantities window] {
                    set name [label $index $park $quantity $state]
                    if {$quantity eq "early"} {
                        set span "from=[dict get $window early] to=[dict get $window settled]"
                    } else {
                        set span "from=[dict get $window settled] to=[dict get $window to]"
                    }
                    lappend lines "meas tran $name avg $expression $span" "echo \"figure $name = \$&$name\""
                }
            }
            foreach {quantity expression} [dict get $quantities park] {
                set name [label $index $park $quantity]
                set kind [dict get {qmin min qmax max hold max} $quantity]
                lappend lines "meas tran $name $kind $expression from=[dict get $park begin] to=[dict get $park end]" \
                    "echo \"figure $name = \$&$name\""
            }
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Return each cell's states and parks from the figures of a run
proc parked::collect {plan cells figures} {
    set result {}
    set index 0
    foreach cell $cells {
        incr index
        set pins [llength [dict get $cell weights]]
        set quantities [quantities $index]
        set states {}
        set parks {}
        foreach park [dict get $plan parks] {
            set level [dict get $park level]
            set stored [dict get $park stored]
            foreach window [windows $park $pins [dict get $plan park_s]] {
                set state [dict get $window state]
                set record [dict create level $level stored $stored state $state bits [dict get $window bits]]
                foreach quantity [dict keys [dict get $quantities window]] {
                    dict set record $quantity [tlbench::figure $figures [label $index $park $quantity $state]]
                }
                lappend states $record
            }
            set record [dict create level $level stored $stored]
            foreach quantity [dict keys [dict get $quantities park]] {
                dict set record $quantity [tlbench::figure $figures [label $index $park $quantity]]
            }
            lappend parks $record
        }
        lappend result [dict create name [dict get $cell name] states $states parks $parks]
    }
    return $result
}

# Return the state record with the largest supply current, the first of equals
proc parked::worst {states} {
    if {[llength $states] == 0} {
        tlbench::fail "no parked states to pick the worst from"
    }
    set result [lindex $states 0]
    foreach record [lrange $states 1 end] {
        if {[dict get $record supply] > [dict get $result supply]} {
            set result $record
        }
    }
    return $result
}

# Return the mean supply current of the states at one CLK level
proc parked::mean {states level} {
    set total 0.0
    set count 0
    foreach record $states {
        if {[dict get $record level] eq $level} {
            set total [expr {$total + [dict get $record supply]}]
            incr count
        }
    }
    if {$count == 0} {
        tlbench::fail "no parked states with CLK $level"
    }
    return [expr {$total / $count}]
}

# Return 1 when Q stayed at its stored value through every park, else 0
proc parked::holds {parks vdd} {
    variable rail_share
    set margin [expr {$rail_share * $vdd}]
    foreach park $parks {
        if {[dict get $park stored]} {
            set kept [expr {[dict get $park qmin] >= $vdd - $margin}]
        } else {
            set kept [expr {[dict get $park qmax] <= $margin}]
        }
        if {!$kept} {
            return 0
        }
    }
    return 1
}

# Fail when the hold switches carry more than a trace of current, as they would if closed
proc parked::check_hold {name states parks} {
    variable hold_share
    set least [dict get [lindex $states 0] supply]
    foreach record $states {
        set least [expr {min($least, [dict get $record supply])}]
    }
    foreach park $parks {
        set hold [dict get $park hold]
        if {$hold > $hold_share * $least} {
            tlbench::fail [format "%s: the hold switches carry %.3g A with CLK %s and %s stored, over %g of the least parked current %.3g A" \
                $name $hold [dict get $park level] [dict get $park stored] $hold_share $least]
        }
    }
}

# Return the figures of one cell: holds, worst over idle, and the mean at each level in nA
proc parked::summary {result idle vdd} {
    variable levels
    set states [dict get $result states]
    set short [short [dict get $result name]]
    set worst [worst $states]
    set idle_mean [mean $states $idle]
    if {$idle_mean <= 0} {
        tlbench::fail "$short: the mean leakage with CLK $idle is [format %.3g $idle_mean] A"
    }
    set figures [dict create holds_$short [holds [dict get $result parks] $vdd] \
        worst_over_idle_$short [expr {[dict get $worst supply] / $idle_mean}]]
    foreach level $levels {
        dict set figures leak_${level}_nA_$short [expr {1e9 * [mean $states $level]}]
    }
    return $figures
}

# Write every state and park of a run to CSV files in its folder
proc parked::write_tables {folder results} {
    set channel [open [file join $folder parked_states.csv] w]
    puts $channel "cell,clk,stored,state,inputs,supply_nA,early_nA,sl_V,sr_V"
    foreach result $results {
        foreach record [dict get $result states] {
            dict with record {
                puts $channel [format "%s,%s,%d,%d,%s,%.6g,%.6g,%.4f,%.4f" [short [dict get $result name]] \
                    $level $stored $state [join $bits ""] [expr {1e9 * $supply}] [expr {1e9 * $early}] $sl $sr]
            }
        }
    }
    close $channel

    set channel [open [file join $folder parked_parks.csv] w]
    puts $channel "cell,clk,stored,q_min_V,q_max_V,hold_fA"
    foreach result $results {
        foreach record [dict get $result parks] {
            dict with record {
                puts $channel [format "%s,%s,%d,%.4f,%.4f,%.4g" [short [dict get $result name]] \
                    $level $stored $qmin $qmax [expr {1e15 * $hold}]]
            }
        }
    }
    close $channel
}

# Run the bench on the named cells and print their figures
proc parked::main {arguments} {
    variable levels
    variable park_ms
    variable idle_clk
    variable clk_slew_ns
    if {[llength $arguments] == 0} {
        tlbench::fail "usage: tclsh benches/parked.tcl CELL..."
    }
    set vdd [tlbench::number vdd 1.8]
    set header [file normalize [tlbench::setting header ""]]
    set netlist [file normalize [tlbench::setting netlist ""]]
    set folder [file normalize [tlbench::setting dir [file join $tlbench::root build parked]]]
    set slew_ns [tlbench::number clk_slew_ns $clk_slew_ns]
    set park [tlbench::number park_ms $park_ms]
    set idle [tlbench::setting idle_clk $idle_clk]
    if {$idle ni $levels} {
        tlbench::fail "SIGNOFF_IDLE_CLK is '$idle', not low or high"
    }
    if {$park <= 0} {
        tlbench::fail "SIGNOFF_PARK_MS is $park, not above 0"
    }
    set cells [lmap name $arguments {
        dict create name $name weights [dict get [tlbench::cell $name] weights]
    }]

    set plan [schedule [expr {$park * 1e-3}] $slew_ns]
    puts stderr "parked: [llength $cells] cells, $park ms a park at each CLK level and stored value, idle CLK $idle, in $folder"
    set start [clock seconds]
    set text [tlbench::simulate $folder [deck $plan $cells $header $netlist $vdd]]
    puts stderr "parked: ngspice took [expr {[clock seconds] - $start}] s"

    set results [collect $plan $cells [tlbench::figures $text]]
    write_tables $folder $results
    foreach result $results {
        check_hold [short [dict get $result name]] [dict get $result states] [dict get $result parks]
    }
    foreach result $results {
        dict for {name value} [summary $result $idle $vdd] {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {parked::main $argv} message options]} {
        if {[dict get $options -errorcode] eq {FLINT BENCH}} {
            puts stderr $message
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
