# flint12t margin bench

source [file join [file dirname [file normalize [info script]]] tl.tcl]

namespace eval margin {
    # offset bracket in units of weight, and bisection steps inside it
    variable bracket 1.5
    variable steps 8

    # transient print step, which also caps the time step, and options
    # Together they hold every flip offset within 0.0015 units of a run at a
    # 2 ps step (tl3_211t3_1 at tt and ss with both CLK slews, tl5_22111t4_1
    # at tt) in a tenth of its time.
    variable print_step 50p
    variable options ".option reltol=1e-4"

    # Q below and above these fractions of VDD is a clean 0 or 1
    variable low_level 0.1
    variable high_level 0.9

    # the right network must carry the sensed reference current within this
    # fraction in every DC point, or the hold switches did not take
    variable hold_tolerance 0.02
}

# Stop the bench with a message
proc margin::fail {text} {
    return -code error -errorcode {FLINT BENCH} "margin: $text"
}

# Return the injection factor k of one unit of weight, two fingers over the
# 2T - 1 fingers of the reference leg
proc margin::k_per_unit {threshold} {
    return [expr {2.0 / (2 * $threshold - 1)}]
}

# Return the label and value of the least value in a dict, the first on a tie
proc margin::least {values} {
    if {[dict size $values] == 0} {
        fail "nothing to pick the least of"
    }
    set best ""
    dict for {label value} $values {
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $label $value]
        }
    }
    return $best
}

# Return a minterm's bits as one word, for figure names
proc margin::word {bits} {
    return [join $bits ""]
}

# Return the cell's circuit with the offset controls made PWL sources, so
# that an offset can start after the store cycle
proc margin::circuit {header netlist name vdd} {
    set text [tlbench::circuit $header $netlist [list $name] $vdd]
    foreach side {l r} {
        set plain "vk${side}1 k${side}1 0 0"
        set lines [split $text \n]
        set position [lsearch -exact $lines $plain]
        if {$position < 0} {
            fail "the bench core wrote no line '$plain'"
        }
        set text [join [lreplace $lines $position $position "vk${side}1 k${side}1 0 pwl(0 0 1 0)"] \n]
    }
    return $text
}

# Return control lines for the DC points with CLK high and inl, inr held at VPWR
proc margin::dc_lines {weights threshold vdd} {
    set lines [list "alter @vclk\[pwl\] = \[ 0 $vdd 1 $vdd \]" "alter vhold dc=$vdd"]
    foreach sum [list $threshold [expr {$threshold - 1}]] {
        foreach bits [tlbench::at_sum $weights $sum] {
            set word [word $bits]
            lappend lines {*}[tlbench::inputs 1 $weights [tlbench::levels $bits $vdd]] "op" \
                "echo \"figure il_$word = \$&i(v.x1.vholdl)\"" \
                "echo \"figure ir_$word = \$&i(v.x1.vholdr)\"" \
                "echo \"figure iref_$word = \$&i(v.x1.vsense)\"" \
                "destroy all"
        }
    }
    lappend lines "alter vhold dc=0"
    return $lines
}

# Return control lines for one transient with the injection factor that a
# control-language expression gives, setting the variable right to 1 when
# the minterm latched its own value
proc margin::step_lines {word side expected factor vdd timing} {
    variable print_step
    variable low_level
    variable high_level
    set switch [dict get $timing switch]
    set low [expr {$low_level * $vdd}]
    set high [expr {$high_level * $vdd}]
    set half [expr {$vdd / 2.0}]
    if {$expected} {
        set stored_wrong "stored > $low"
        set decided_right "decided > $half"
    } else {
        set stored_wrong "stored < $high"
        set decided_right "decided < $half"
    }
    return [list \
        "let k = $factor" \
        "set k = \"\$&k\"" \
        "alter @vk${side}1\[pwl\] = \[ 0 0 $switch 0 [expr {$switch + 1e-11}] \$k 1 \$k \]" \
        "tran $print_step [dict get $timing stop]" \
        "meas tran stored find v(q1) at=$switch" \
        "meas tran decided find v(q1) at=[dict get $timing sample]" \
        "if $stored_wrong" \
        "let count = \$stores + 1" \
        "set stores = \"\$&count\"" \
        "end" \
        "if decided > $low & decided < $high" \
        "let count = \$undecided + 1" \
        "set undecided = \"\$&count\"" \
        "end" \
        "if $decided_right" \
        "set right = 1" \
        "else" \
        "set right = 0" \
        "end" \
        "set q = \"\$&decided\"" \
        "echo step $word k \$k q \$q stored \$&stored right \$right" \
        "destroy all"]
}

# Return control lines that search the least offset that flips one minterm
# A minterm at T is pushed by the right network and one at T - 1 by the
# left; each transient first stores the opposite value with no offset.
proc margin::search_lines {weights threshold vdd timing bits} {
    variable bracket
    variable steps
    set word [word $bits]
    set total 0
    foreach bit $bits weight $weights {
        incr total [expr {$bit * $weight}]
    }
    if {$total == $threshold} {
        set expected 1
        set side r
    } elseif {$total == $threshold - 1} {
        set expected 0
        set side l
    } else {
        fail "minterm $word sums to $total, neither T = $threshold nor T - 1"
    }
    set store [lrepeat [llength $weights] [expr {1 - $expected}]]

    # store the opposite value, then evaluate the minterm
    set lines [list "echo search $word at sum $total" \
        {*}[tlbench::inputs 1 $weights [tlbench::levels $store $vdd] [tlbench::levels $bits $vdd] [dict get $timing switch]] \
        "set stores = 0" "set undecided = 0" "set lo = -$bracket" "set hi = $bracket"]

    # try both ends of the bracket
    lappend lines {*}[step_lines $word $side $expected [tlbench::k_of -$bracket $threshold] $vdd $timing] \
        "set low_end = \$right" "set low_end_q = \$q"
    lappend lines {*}[step_lines $word $side $expected [tlbench::k_of $bracket $threshold] $vdd $timing] \
        "set high_end = \$right" "set high_end_q = \$q"

    # bisect only a bracket that holds the flip
    lappend lines "if \$low_end = 1 & \$high_end = 0" "repeat $steps" \
        "let middle = (\$lo + \$hi) / 2" "set middle = \"\$&middle\"" \
        {*}[step_lines $word $side $expected "\$middle * [k_per_unit $threshold]" $vdd $timing] \
        "if \$right = 1" "set lo = \"\$middle\"" "else" "set hi = \"\$middle\"" "end" \
        "end" "end"

    # report the ends, the flip and the counts, and clear the offset
    lappend lines "alter @vk${side}1\[pwl\] = \[ 0 0 1 0 \]" \
        "echo \"figure low_end_$word = \$low_end_q\"" \
        "echo \"figure high_end_$word = \$high_end_q\"" \
        "echo \"figure flip_$word = \$lo\"" \
        "echo \"figure stores_$word = \$stores\"" \
        "echo \"figure undecided_$word = \$undecided\""
    return $lines
}

# Return the minterms at T and at T - 1
proc margin::searched {weights threshold} {
    return [concat [tlbench::at_sum $weights $threshold] [tlbench::at_sum $weights [expr {$threshold - 1}]]]
}

# Return the whole deck of the bench
proc margin::deck {header netlist name vdd slew} {
    variable options
    set entry [tlbench::cell $name]
    set weights [dict get $entry weights]
    set threshold [dict get $entry threshold]
    set timing [tlbench::cycles $slew]

    # measure every DC point, then search every minterm
    set lines [list "margin $name" [circuit $header $netlist $name $vdd] $options ".control"]
    lappend lines {*}[dc_lines $weights $threshold $vdd]
    lappend lines [tlbench::clock [dict get $timing clock] $vdd]
    foreach bits [searched $weights $threshold] {
        lappend lines {*}[search_lines $weights $threshold $vdd $timing $bits]
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Return Iu in uA and the current gaps from the DC figures
# Iu is the mean two-finger reference current over the same DC points, so
# that a perfect cell gives a gap of 0.5 at both sums.
proc margin::gap {figures weights threshold} {
    variable hold_tolerance
    set units {}
    set high {}
    set low {}
    foreach bits [searched $weights $threshold] {
        set word [word $bits]
        set left [expr {-[tlbench::figure $figures il_$word]}]
        set right [expr {-[tlbench::figure $figures ir_$word]}]
        set reference [tlbench::figure $figures iref_$word]

        # check that the hold switches took
        if {$reference <= 0 || abs($right - $reference) > $hold_tolerance * $reference} {
            fail [format "minterm %s: the right network carries %.4g A against %.4g A sensed in the reference, so inr was not held" \
                $word $right $reference]
        }

        # take the gap by which the minterm beats the other network
        lappend units [expr {$reference * 2.0 / (2 * $threshold - 1)}]
        if {[lsearch -exact [tlbench::at_sum $weights $threshold] $bits] >= 0} {
            dict set high $word [expr {$left - $right}]
        } else {
            dict set low $word [expr {$right - $left}]
        }
    }

    # pick the least gap in each sense, then overall
    set iu [expr {[tcl::mathop::+ {*}$units] / [llength $units]}]
    lassign [least $high] high_word high_gap
    lassign [least $low] low_word low_gap
    lassign [least [dict create $high_word $high_gap $low_word $low_gap]] word gap
    return [dict create iu_ua [expr {$iu * 1e6}] gap_frac [expr {$gap / $iu}] binding $word]
}

# Return the flip offsets per sense and overall, in units of weight, and the
# count of evaluations that had not settled when Q was sampled
# A minterm's flip offset is the largest offset tried at which it still
# latched its own value, at most 3/256 units below the flip. An evaluation
# that had not settled lies within a hair of the flip and is read at VDD / 2,
# but both ends of the bracket must give clean levels.
proc margin::offsets {figures weights threshold vdd} {
    variable bracket
    variable low_level
    variable high_level
    set high {}
    set low {}
    set unsettled 0
    foreach bits [searched $weights $threshold] {
        set word [word $bits]
        if {[lsearch -exact [tlbench::at_sum $weights $threshold] $bits] >= 0} {
            lassign {1 0 high} right wrong sense
        } else {
            lassign {0 1 low} right wrong sense
        }

        # check the store cycles and both ends of the bracket
        set stores [tlbench::figure $figures stores_$word]
        if {$stores != 0} {
            fail "minterm $word: [format %g $stores] store cycles did not latch $wrong, so the evaluation did not have to move the latch"
        }
        foreach end {low high} offset [list -$bracket +$bracket] want [list $right $wrong] {
            set q [tlbench::figure $figures ${end}_end_$word]
            set level [expr {$q < $low_level * $vdd ? 0 : $q > $high_level * $vdd ? 1 : ""}]
            if {$level eq ""} {
                fail [format "minterm %s: Q settled at %.3g V, not a clean level, at an offset of %s units" $word $q $offset]
            }
            if {$level != $want && $end eq "low"} {
                fail "minterm $word latches $wrong already at an offset of $offset units, the lower end of the bracket"
            }
            if {$level != $want} {
                fail "minterm $word still latches $right at an offset of $offset units, the upper end of the bracket"
            }
        }
        dict set $sense $word [tlbench::figure $figures flip_$word]
        set unsettled [expr {$unsettled + [tlbench::figure $figures undecided_$word]}]
    }

    # pick the least in each sense, then overall
    lassign [least $high] high_word high_offset
    lassign [least $low] low_word low_offset
    lassign [least [dict create $high_word $high_offset $low_word $low_offset]] word offset
    return [dict create offset_high $high_offset offset_low $low_offset offset_frac $offset \
        binding $word unsettled [expr {int($unsettled)}]]
}

# Run the bench for one cell and print its figures
proc margin::main {arguments} {
    variable steps
    if {[llength $arguments] != 1} {
        fail "usage: tclsh benches/margin.tcl CELL"
    }

    # read the cell and the run settings
    set name [lindex $arguments 0]
    set entry [tlbench::cell $name]
    set weights [dict get $entry weights]
    set threshold [dict get $entry threshold]
    set vdd [tlbench::number vdd 1.8]
    set slew [tlbench::number clk_slew_ns 0.01]
    set header [tlbench::setting header ""]
    set netlist [tlbench::setting netlist [file join $tlbench::root build views cdl $name.cdl]]
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set folder [tlbench::setting dir [file join $base flint12t_margin_[pid]]]

    # simulate every DC point and search in one ngspice run
    set count [llength [searched $weights $threshold]]
    puts stderr "margin: $name at [tlbench::setting corner {the header's corner}], CLK slew $slew ns,\
        $count minterms, [expr {$count * ($steps + 2)}] transients in $folder"
    set start [clock milliseconds]
    set text [tlbench::simulate $folder [deck $header $netlist $name $vdd $slew]]
    set figures [tlbench::figures $text]
    puts stderr [format "margin: ngspice took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    # reduce the figures and print them
    set gap [gap $figures $weights $threshold]
    set offsets [offsets $figures $weights $threshold $vdd]
    puts stderr "margin: the gap binds at minterm [dict get $gap binding], the offset at minterm [dict get $offsets binding]"
    if {[dict get $offsets unsettled] > 0} {
        puts stderr "margin: [dict get $offsets unsettled] evaluations inside the bracket had not settled when sampled, read at half VDD"
    }
    puts [format "Iu = %.4g" [dict get $gap iu_ua]]
    puts [format "gap_frac = %.4f" [dict get $gap gap_frac]]
    foreach figure {offset_frac offset_high offset_low} {
        puts [format "%s = %.4f" $figure [dict get $offsets $figure]]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {margin::main $argv} message options]} {
        if {[dict get $options -errorcode] eq {FLINT BENCH}} {
            puts stderr $message
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
