# flint12t flip bench

source [file join [file dirname [file normalize [info script]]] tl.tcl]

namespace eval flip {
    # search bracket in units of weight, and its fixed count of halvings
    # The lower end stays above -1 unit, where a negative offset would turn
    # the reference leg off in the store cycle of tl3_111t2.
    variable bracket {-1.0 1.5}
    variable steps 8

    # senses: the sum searched, the stored value before it, and the network
    # that the offset works on
    variable senses {
        high {offset 0 stored 0 right 1 control kr}
        low  {offset -1 stored 1 right 0 control kl}
    }
}

# Return control lines that rank the minterms of cell i at one sense by
# one DC point each, with CLK high and inl, inr held at VPWR, and keep the
# weakest one's input levels in the variables level<i><sense>_<pin>
proc flip::rank {index cell sense vdd} {
    variable senses
    set weights [dict get $cell weights]
    set sum [expr {[dict get $cell threshold] + [dict get $senses $sense offset]}]
    set pins [lrange $tlbench::inputs 0 [llength $weights]-1]
    set states [tlbench::at_sum $weights $sum]
    if {[llength $states] == 0} {
        tlbench::fail "[dict get $cell name] has no input state at sum $sum"
    }

    # I_L - I_R for the high sense, I_R - I_L for the low one
    set margin [expr {$sense eq "high" ? "i(v.x$index.vholdr) - i(v.x$index.vholdl)" : "i(v.x$index.vholdl) - i(v.x$index.vholdr)"}]
    set lines [list "set best$index$sense = 1e30"]
    set number 0
    foreach bits $states {
        incr number
        lappend lines {*}[tlbench::inputs $index $weights [tlbench::levels $bits $vdd]] \
            "op" "let margin = $margin" \
            "echo \"figure rank_${index}_${sense}_$number = \$&margin\"" \
            "if margin < \$best$index$sense" \
            "  set best$index$sense = \"\$&margin\"" \
            "  set pick$index$sense = $number"
        foreach pin $pins level [tlbench::levels $bits $vdd] {
            lappend lines "  set level$index${sense}_$pin = $level"
        }
        lappend lines "end" "destroy all"
    }
    return $lines
}

# Return control lines that set every cell to its weakest minterm of one
# sense, after a store cycle of the opposite value, with offset control
# values taken from the variables k<i>
proc flip::setup {cells sense timing vdd} {
    variable senses
    set switch [dict get $timing switch]
    set after [expr {$switch + 1e-11}]
    set control [dict get $senses $sense control]
    set lines {}
    set index 0
    foreach cell $cells {
        incr index
        set weights [dict get $cell weights]
        set stored [expr {[dict get $senses $sense stored] ? $vdd : 0}]
        foreach pin [lrange $tlbench::inputs 0 [llength $weights]-1] {
            lappend lines "alter @vin${index}_$pin\[pwl\] = \[ 0 $stored $switch $stored $after \$level$index${sense}_$pin 1 \$level$index${sense}_$pin \]"
        }
        lappend lines "alter v$control$index = \$k$index"
    }

    # keep the offsets out of the store cycle
    lappend lines "alter @varm\[pwl\] = \[ 0 0 $switch 0 $after 1 1 1 \]"
    return $lines
}

# Return control lines that run one evaluation and set right<i> to 1 where
# cell i latched the right value and stored<i> to 1 where its store held
proc flip::evaluate {count sense timing vdd} {
    variable senses
    set right [dict get $senses $sense right]
    set stored [dict get $senses $sense stored]
    set half [expr {$vdd / 2.0}]
    set lines [list "tran 50p [dict get $timing stop]"]
    for {set index 1} {$index <= $count} {incr index} {
        set good [expr {$right ? ">" : "<"}]
        set held [expr {$stored ? ">" : "<"}]
        lappend lines \
            "meas tran final$index find v(q$index) at=[dict get $timing sample]" \
            "meas tran store$index find v(q$index) at=[dict get $timing switch]" \
            "set right$index = 0" \
            "if final$index $good $half" "  set right$index = 1" "end" \
            "if store$index $held $half" "  set stored$index = 1" "else" "  set stored$index = 0" "end"
    }
    lappend lines "destroy all"
    return $lines
}

# Return the control lines of one sense: rank, check both ends of the
# bracket, halve it a fixed count of times, and print the figures
proc flip::search {cells sense timing vdd} {
    variable bracket
    variable steps
    lassign $bracket low high
    set count [llength $cells]
    set lines {}
    set index 0
    foreach cell $cells {
        incr index
        lappend lines {*}[rank $index $cell $sense $vdd] "echo \"figure pick_${index}_$sense = \$pick$index$sense\""
    }
    lappend lines [tlbench::clock [dict get $timing clock] $vdd] "alter vhold = 0"

    # halve the bracket of every cell at once
    # A bracket whose end never moved means the flip lies outside it, which
    # the results refuse.
    set index 0
    foreach cell $cells {
        incr index
        lappend lines "set low$index = $low" "set high$index = $high"
    }
    lappend lines "repeat $steps"
    set index 0
    foreach cell $cells {
        incr index
        set scale [expr {2.0 / (2 * [dict get $cell threshold] - 1)}]
        lappend lines "  let middle = (\$low$index + \$high$index) / 2" \
            "  set middle$index = \"\$&middle\"" \
            "  let control = middle * $scale" \
            "  set k$index = \"\$&control\""
    }
    lappend lines {*}[lmap line [concat [setup $cells $sense $timing $vdd] [evaluate $count $sense $timing $vdd]] {string cat "  " $line}]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "  if \$right$index eq 1" "    set low$index = \$middle$index" "  else" "    set high$index = \$middle$index" "  end" \
            "  if \$stored$index eq 0" "    echo \"figure store_failed_${index}_$sense = 1\"" "  end"
    }
    lappend lines "end"
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "let middle = (\$low$index + \$high$index) / 2" \
            "echo \"figure flip_${index}_$sense = \$&middle\"" \
            "echo \"figure low_${index}_$sense = \$low$index\"" \
            "echo \"figure high_${index}_$sense = \$high$index\""
    }
    return $lines
}

# Return the deck of one sample
proc flip::deck {header netlist names vdd slew_ns} {
    set cells [lmap name $names {tlbench::cell $name}]
    set timing [tlbench::cycles $slew_ns]
    set lines [list "flint12t flip bench" [tlbench::circuit $header $netlist $names $vdd] ".control"]

    # rank with CLK high and the networks held
    lappend lines "alter @vclk\[pwl\] = \[ 0 $vdd 1 $vdd \]" "alter vhold = $vdd"
    lappend lines {*}[search $cells high $timing $vdd]
    lappend lines "alter @vclk\[pwl\] = \[ 0 $vdd 1 $vdd \]" "alter vhold = $vdd" \
        "alter @varm\[pwl\] = \[ 0 1 1 1 \]"
    for {set index 1} {$index <= [llength $cells]} {incr index} {
        lappend lines "alter vkr$index = 0" "alter vkl$index = 0"
    }
    lappend lines {*}[search $cells low $timing $vdd]
    lappend lines "echo \"figure done = 1\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Return the figures of each cell from the deck's output
proc flip::results {figures names} {
    set result {}
    set index 0
    foreach name $names {
        incr index
        set short [regsub {^flint12t__} $name ""]
        foreach sense {high low} {
            lassign $flip::bracket low high
            if {[tlbench::figure $figures low_${index}_$sense] == $low} {
                tlbench::fail "$short $sense: the weakest minterm latched wrong at every step, so its flip lies below the bracket's lower end, $low units"
            }
            if {[tlbench::figure $figures high_${index}_$sense] == $high} {
                tlbench::fail "$short $sense: the weakest minterm latched right at every step, so its flip lies above the bracket's upper end, $high units"
            }
            if {[dict exists $figures store_failed_${index}_$sense]} {
                tlbench::fail "$short $sense: a store cycle did not hold its value during the search"
            }
            dict set result ${sense}_$short [tlbench::figure $figures flip_${index}_$sense]
        }
    }
    tlbench::figure $figures done
    return $result
}

# Run one sample as signoff's command bench
proc flip::main {names} {
    if {[llength $names] == 0} {
        tlbench::fail "usage: tclsh benches/flip.tcl CELL..."
    }
    set vdd [tlbench::number vdd ""]
    set slew [tlbench::number clk_slew_ns 0.5]
    set header [tlbench::setting header ""]
    set netlist [tlbench::setting netlist ""]
    set folder [file join [tlbench::setting dir ""] flip]
    puts stderr "flip: [llength $names] cells at [tlbench::setting corner tt] with a $slew ns CLK slew, seed [tlbench::setting seed 0]"
    set text [tlbench::simulate $folder [deck $header $netlist $names $vdd $slew]]
    dict for {name value} [results [tlbench::figures $text] $names] {
        puts "$name = [format %.4f $value]"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {flip::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
