# flint12t threshold cell characteriser

namespace eval tlchar {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $tlchar::here char.tcl]
source [file join $tlchar::here liberty.tcl]
source [file join $tlchar::here .. benches tl.tcl]

namespace eval tlchar {
    # CLK slews of the delay and energy tables, ns (the kit's seven)
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}

    # CLK slews of the setup, hold and pulse width tables, ns
    variable constraint_slews {0.01 0.5 1.5}

    # slowest CLK and input slew that the sizing study passed, ns
    variable max_slew 1.5

    # point of the delay tables that the screening runs at: slew and load index
    variable screen_point {2 2}

    # phases of every trial, ns: first edge, CLK high after its ramp, CLK
    # low before the next ramp, and the time left after the last edge
    variable start_ns 0.2
    variable high_ns 3.0
    variable low_ns 2.5
    variable tail_ns 2.5

    # more CLK high time in the delay tables at the largest load, ns, which
    # leaves a 2 ns output edge at ss time to reach its rail
    variable settle_at_largest_ns 4.0

    # inputs move this long after CLK has fallen, ns
    variable move_after_fall_ns 0.2

    # Brackets of the searches, ns, each end widened by the CLK ramp. The
    # first value is the end that must fail, the second the one that must work.
    variable brackets {
        setup {-1.0 0.5}
        hold  {-0.5 1.0}
        high  {0.001 2.5}
        low   {0.001 2.0}
    }

    # bisections of each search before the interpolated step
    variable bisections 6

    # a constraint holds while clk-to-Q grows by at most this factor
    variable pushout 1.1

    # moves of several inputs searched for each pin, edge and kind
    variable moves_searched 3

    # low CLK width of the pulse screening, ns beyond the ramp, near the
    # least width at tt
    variable screen_low_ns 0.8

    # times after the CLK midpoint at which the pulse screening samples Q, ns
    variable screen_samples {0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.3 1.6 2.0}

    # largest time step of the table transients and of the search trials, ps
    # A search only compares Q with half the supply, so it takes the coarser
    # step, which runs about twice as fast.
    variable step_ps 10
    variable search_step_ps 40

    # steps of the DC sweep of the moving inputs
    variable dc_points 100

    # nets that set the stored value in the leakage operating points
    variable stored_nets {sl sr sb rb lq lqb}
}

# Stop the characteriser with a message
proc tlchar::fail {text} {
    return -code error -errorcode {FLINT CHAR} "char: $text"
}

# Return the input pins of a cell
proc tlchar::pins {cell} {
    return [lrange $devices::inputs 0 [llength [dict get $cell weights]]-1]
}

# Return the weighted sum of a minterm
proc tlchar::sum {cell bits} {
    set total 0
    foreach bit $bits weight [dict get $cell weights] {
        incr total [expr {$bit * $weight}]
    }
    return $total
}

# Return f for the bits of a minterm
proc tlchar::value {cell bits} {
    return [expr {[sum $cell $bits] >= [dict get $cell threshold]}]
}

# Return every minterm of a cell as a list of bits
proc tlchar::minterms {cell} {
    return [lmap minterm [tlbench::minterms [dict get $cell weights]] {dict get $minterm bits}]
}

# Return a minterm as a word of bits
proc tlchar::word {bits} {
    return [join $bits ""]
}

# Return a Liberty condition for bits, with more terms appended
proc tlchar::when {cell bits args} {
    set terms {}
    foreach pin [pins $cell] bit $bits {
        lappend terms [expr {$bit ? $pin : "!$pin"}]
    }
    return [join [concat $args $terms] &]
}

# Return the threshold function as a sum of products of its least true sets
proc tlchar::products {cell} {
    set least {}
    foreach bits [minterms $cell] {
        if {![value $cell $bits]} {
            continue
        }
        set smaller 0
        foreach index [lsearch -all -exact $bits 1] {
            if {[value $cell [lreplace $bits $index $index 0]]} {
                set smaller 1
                break
            }
        }
        if {!$smaller} {
            lappend least [word $bits]
        }
    }
    set least [lmap word [lsort -decreasing $least] {split $word ""}]
    if {[llength $least] == 0} {
        fail "[dict get $cell cell] is never 1"
    }
    set terms {}
    foreach bits $least {
        set factors {}
        foreach pin [pins $cell] bit $bits {
            if {$bit} {
                lappend factors $pin
            }
        }
        lappend terms "([join $factors &])"
    }
    return [join $terms |]
}

# Return a move between two minterms: the pins that moved and their edges,
# and those among them that push f toward its new value
# A move is refused unless it changes f, so that it sensitises every pin
# that it is written for. A pin that moves against the new value only helps
# it when it comes late, so the move bounds none of its constraints.
proc tlchar::move {cell from to} {
    if {[llength $from] != [llength [pins $cell]] || [llength $to] != [llength $from]} {
        fail "a move of [dict get $cell cell] needs [llength [pins $cell]] bits a side, not '$from' and '$to'"
    }
    if {[value $cell $from] == [value $cell $to]} {
        fail "the move [word $from] to [word $to] of [dict get $cell cell] leaves f at [value $cell $from], so it sensitises no input"
    }
    set moved {}
    set pushing {}
    set toward [expr {[value $cell $to] ? "rise" : "fall"}]
    foreach pin [pins $cell] old $from new $to {
        if {$old != $new} {
            set edge [expr {$new ? "rise" : "fall"}]
            lappend moved $pin $edge
            if {$edge eq $toward} {
                lappend pushing $pin $edge
            }
        }
    }
    return [dict create from $from to $to moved $moved pushing $pushing]
}

# Return every move of a cell from one side of T to the other
proc tlchar::moves {cell} {
    set result {}
    foreach from [minterms $cell] {
        foreach to [minterms $cell] {
            if {[value $cell $from] != [value $cell $to]} {
                lappend result [move $cell $from $to]
            }
        }
    }
    return $result
}

# Return the name of a move, such as 001_110
proc tlchar::move_name {move} {
    return "[word [dict get $move from]]_[word [dict get $move to]]"
}

# Return the share of the swing at which the differential current first
# changes sign, interpolated between the sweep points
proc tlchar::crossing {points values} {
    if {[llength $points] < 2 || [llength $points] != [llength $values]} {
        fail "a crossing needs two or more points and as many values, not [llength $points] and [llength $values]"
    }
    set first [lindex $values 0]
    if {$first == 0} {
        fail "the differential current is zero where the move starts"
    }
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {($value > 0) != ($first > 0) || $value == 0} {
            set before [lindex $values $index-1]
            set x0 [lindex $points $index-1]
            set x1 [lindex $points $index]
            return [expr {$x0 + ($x1 - $x0) * $before / ($before - $value)}]
        }
    }
    fail "the differential current keeps its sign over the whole move"
}

# Return the moves searched for one kind, pin and edge: the worst
# single-input move and the worst moves of several inputs
# Setup is worst for the latest crossing and hold for the earliest, since a
# move that crosses early after the clock corrupts the decision soonest.
proc tlchar::picks {cell crossings kind pin edge} {
    variable moves_searched
    set single {}
    set several {}
    foreach move [moves $cell] {
        set moved [dict get $move moved]
        set pushing [dict get $move pushing]
        if {![dict exists $pushing $pin] || [dict get $pushing $pin] ne $edge} {
            continue
        }
        set name [move_name $move]
        if {![dict exists $crossings $name]} {
            fail "no crossing for the move $name of [dict get $cell cell]"
        }
        set entry [list $name [dict get $crossings $name]]
        if {[dict size $moved] == 1} {
            lappend single $entry
        } else {
            lappend several $entry
        }
    }
    if {[llength $single] == 0} {
        fail "[dict get $cell cell] has no side state in which $pin decides f with a $edge"
    }
    set order [expr {$kind eq "setup" ? "-decreasing" : "-increasing"}]
    set single [lsort -real $order -index 1 $single]
    set several [lsort -real $order -index 1 $several]
    return [lmap entry [concat [lrange $single 0 0] [lrange $several 0 $moves_searched-1]] {lindex $entry 0}]
}

# Return the searches of a cell, each {kind move}, from the crossings of its moves
proc tlchar::searches {cell crossings} {
    set chosen {}
    foreach kind {setup hold} {
        foreach pin [pins $cell] {
            foreach edge {rise fall} {
                foreach name [picks $cell $crossings $kind $pin $edge] {
                    if {[list $kind $name] ni $chosen} {
                        lappend chosen [list $kind $name]
                    }
                }
            }
        }
    }
    return $chosen
}

# Return the slowest and fastest minterm of each Q edge from screened delays
proc tlchar::arcs {cell delays} {
    set result {}
    foreach edge {rise fall} expected {1 0} {
        set candidates {}
        foreach bits [minterms $cell] {
            if {[value $cell $bits] != $expected} {
                continue
            }
            set word [word $bits]
            if {![dict exists $delays $word]} {
                fail "no screened delay for minterm $word of [dict get $cell cell]"
            }
            lappend candidates [list $word [dict get $delays $word]]
        }
        set sorted [lsort -real -index 1 $candidates]
        dict set result ${edge}_slow [lindex $sorted end 0]
        dict set result ${edge}_fast [lindex $sorted 0 0]
    }
    return $result
}

# Return the delay, ns, at which samples of Q after the CLK midpoint first pass half the supply
# A sampled level that never passes gives an infinite delay.
proc tlchar::sampled_delay {times levels expected vdd} {
    if {[llength $times] == 0 || [llength $times] != [llength $levels]} {
        fail "sampled Q needs as many levels as times, not [llength $levels] and [llength $times]"
    }
    set half [expr {$vdd / 2.0}]
    set previous_time 0.0
    set previous [expr {$expected ? 0.0 : $vdd}]
    foreach time $times level $levels {
        set past [expr {$expected ? $level >= $half : $level <= $half}]
        if {$past} {
            return [expr {$previous_time + ($time - $previous_time) * ($half - $previous) / ($level - $previous)}]
        }
        set previous_time $time
        set previous $level
    }
    return Inf
}

# Return the worst pair of the low CLK width for each sense of the next result
proc tlchar::pulse_pairs {cell delays} {
    set result {}
    foreach expected {1 0} {
        set worst ""
        set worst_delay -1
        dict for {name delay} $delays {
            lassign [split $name _] from to
            if {[value $cell [split $to ""]] != $expected} {
                continue
            }
            if {$worst eq "" || $delay > $worst_delay} {
                set worst $name
                set worst_delay $delay
            }
        }
        if {$worst eq ""} {
            fail "no screened pulse pair ends at f = $expected for [dict get $cell cell]"
        }
        dict set result low_$expected $worst
    }
    return $result
}

# Return the pairs whose low CLK width is screened: each next minterm at T or
# T - 1 after each minterm of the opposite result
proc tlchar::screened_pairs {cell} {
    set threshold [dict get $cell threshold]
    set result {}
    foreach to [minterms $cell] {
        set sum [sum $cell $to]
        if {$sum != $threshold && $sum != $threshold - 1} {
            continue
        }
        foreach from [minterms $cell] {
            if {[value $cell $from] != [value $cell $to]} {
                lappend result [list $from $to]
            }
        }
    }
    return $result
}

# Circuit

# Return the node of each port of the cell in the characterisation decks
proc tlchar::nodes {cell ports} {
    set nodes {}
    foreach port $ports {
        switch -regexp -- $port {
            {^[A-E]$} {
                if {$port ni [pins $cell]} {
                    fail "[dict get $cell cell] has an input $port past its weights"
                }
                lappend nodes [string tolower $port]
            }
            {^(CLK|Q|VGND|VNB|VPB|VPWR)$} { lappend nodes [string tolower $port] }
            default { fail "[dict get $cell cell] has an unknown port $port" }
        }
    }
    foreach needed [concat [pins $cell] CLK Q VGND VNB VPB VPWR] {
        if {$needed ni $ports} {
            fail "[dict get $cell cell] has no port $needed"
        }
    }
    return $nodes
}

# Return the header lines of a deck at a corner
# The DC sweep keeps ngspice's own gmin, because the least one makes every
# sweep point of the bistable sense nodes step gmin, and its currents are microamperes.
proc tlchar::header {title corner {options ""}} {
    set settings [char::corner $corner]
    if {$options eq ""} {
        set options $char::options
    }
    return [list $title {*}[char::models [dict get $settings process]] \
        ".option seed=1 $options" ".temp [dict get $settings temp]"]
}

# Return the circuit of one cell with PWL sources on CLK and every input
proc tlchar::circuit {cell corner netlist} {
    set name [dict get $cell cell]
    set vdd [dict get [char::corner $corner] vdd]
    set lines [header "flint12t $name characterisation at $corner" $corner]
    lappend lines ".include [file normalize $netlist]" "" \
        "xdut [join [nodes $cell [char::ports $netlist $name]]] $name" \
        "vgnd vgnd 0 0" "vnb vnb 0 0" "vpwr vpwr 0 $vdd" "vpb vpb 0 $vdd" \
        "vclk clk 0 pwl(0 0 1 0)" "cload q 0 [lindex [grid::loads $cell Q] 0]p"
    foreach pin [pins $cell] {
        set node [string tolower $pin]
        lappend lines "v$node $node 0 pwl(0 0 1 0)"
    }
    return $lines
}

# Trials

# Return the ramp of a slew, ns
proc tlchar::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# Return the PWL points of each input that holds the first bits and moves to
# the second with its midpoint at a time, ns
proc tlchar::input_points {cell points from to middle ramp} {
    set result $points
    foreach pin [pins $cell] old $from new $to {
        if {![dict exists $result $pin]} {
            dict set result $pin [list 0 $old]
        }
        if {$old != $new} {
            dict lappend result $pin [expr {$middle - $ramp / 2.0}] $old [expr {$middle + $ramp / 2.0}] $new
        }
    }
    return $result
}

# Return the plan of one trial of a search
# Times are {base coefficient} pairs in ns, the time being base plus the
# coefficient times the searched value. Only CLK depends on the searched
# value, so every input waveform is fixed.
proc tlchar::trial {cell kind slew from to} {
    variable start_ns
    variable high_ns
    variable low_ns
    variable tail_ns
    variable move_after_fall_ns
    variable brackets
    set ramp [ramp $slew]
    lassign [dict get $brackets $kind] fail_end safe_end
    set fail_end [expr {$kind in {setup hold} ? $fail_end - $ramp : $fail_end + $ramp}]
    set safe_end [expr {$safe_end + $ramp}]

    # first cycle
    set rise1 $start_ns
    set fall1 [expr {$rise1 + $ramp + $high_ns}]
    set clock [list {0 0} 0 [list $rise1 0] 0 [list [expr {$rise1 + $ramp}] 0] 1 [list $fall1 0] 1 [list [expr {$fall1 + $ramp}] 0] 0]

    switch -- $kind {
        setup {
            # inputs move from the first minterm to the second; CLK rises x before their midpoint
            set middle [expr {$fall1 + $ramp + $low_ns + $ramp / 2.0 - $fail_end}]
            set inputs [input_points $cell {} $from $to $middle $ramp]
            set rise2 [list [expr {$middle - $ramp / 2.0}] 1]
            set stop [expr {$middle + $safe_end + $ramp / 2.0 + $tail_ns}]
            set stored [value $cell $from]
            set expected [value $cell $to]
        }
        hold {
            # the second minterm is stored, the first set up, and the second comes back x after CLK
            set back [expr {$fall1 + $ramp + $move_after_fall_ns}]
            set middle [expr {$back + $ramp + $low_ns + $safe_end}]
            set inputs [input_points $cell {} $to $from $back $ramp]
            set inputs [input_points $cell $inputs $from $to $middle $ramp]
            set rise2 [list [expr {$middle - $ramp / 2.0}] -1]
            set stop [expr {$middle - $fail_end + $ramp / 2.0 + $tail_ns}]
            set stored [value $cell $to]
            set expected [value $cell $from]
        }
        high {
            # CLK stays high for x between the midpoints of its edges
            set middle [expr {$fall1 + $ramp + $move_after_fall_ns}]
            set inputs [input_points $cell {} $from $to $middle $ramp]
            set base [expr {$middle + $ramp / 2.0 + $low_ns}]
            set rise2 [list $base 0]
            set stop [expr {$base + $safe_end + $ramp + $tail_ns}]
            set stored [value $cell $from]
            set expected [value $cell $to]
        }
        low {
            # inputs move while CLK is high, and CLK stays low for x
            set middle [expr {$rise1 + $ramp + $high_ns * 0.6}]
            set inputs [input_points $cell {} $from $to $middle $ramp]
            set rise2 [list $fall1 1]
            set stop [expr {$fall1 + $safe_end + $ramp + $tail_ns}]
            set stored [value $cell $from]
            set expected [value $cell $to]
        }
        default {
            fail "unknown trial kind $kind"
        }
    }

    lassign $rise2 base coefficient
    lappend clock $rise2 0 [list [expr {$base + $ramp}] $coefficient] 1
    if {$kind eq "high"} {
        lappend clock [list $base 1] 1 [list [expr {$base + $ramp}] 1] 0 [list $stop 0] 0
    } else {
        lappend clock [list $stop 0] 1
    }
    return [dict create kind $kind clock $clock inputs $inputs middle [list [expr {$base + $ramp / 2.0}] $coefficient] \
        stored_at $fall1 stop $stop stored $stored expected $expected fail_end $fail_end safe_end $safe_end]
}

# Return the time of a point, ns, for a searched value x
proc tlchar::at {point x} {
    lassign $point base coefficient
    return [expr {$base + $coefficient * $x}]
}

# Refuse a trial whose CLK waveform runs backwards at either end of its bracket
proc tlchar::check_trial {plan} {
    foreach x [list [dict get $plan fail_end] [dict get $plan safe_end]] {
        set previous -1
        foreach {point level} [dict get $plan clock] {
            set time [at $point $x]
            if {$time <= $previous} {
                fail "the [dict get $plan kind] trial's CLK goes back in time at x = $x ns"
            }
            set previous $time
        }
    }
}

# Return nutmeg lines that run one trial at the searched value in the
# variable x, in seconds, and set ok, score and count
proc tlchar::trial_lines {plan vdd {first 0}} {
    variable pushout
    variable search_step_ps
    set half [expr {$vdd / 2.0}]
    set expected [dict get $plan expected]
    set lines {}

    # CLK with the searched edge
    set values {}
    set index 0
    foreach {point level} [dict get $plan clock] {
        lassign $point base coefficient
        if {$coefficient == 0} {
            lappend values [format %.6gn $base]
        } else {
            incr index
            lappend lines "let t = ${base}e-9 + ($coefficient) * (\$x)" "set p$index = \"\$&t\""
            lappend values "\$p$index"
        }
        lappend values [expr {$level ? $vdd : 0}]
    }
    lassign [dict get $plan middle] base coefficient
    lappend lines "alter @vclk\[pwl\] = \[ [join $values] \]" \
        "let t = ${base}e-9 + ($coefficient) * (\$x)" "set middle = \"\$&t\"" \
        "tran ${search_step_ps}p [format %.6gn [dict get $plan stop]]"

    # clk-to-Q at the end that must work
    if {$first} {
        set edge [expr {$expected ? "rise" : "fall"}]
        lappend lines "meas tran crossed when v(q)=$half $edge=1 td=\$middle" \
            "let t = crossed - (\$middle)" "set delay = \"\$&t\""
    }
    set sign [expr {$expected ? "" : "-"}]
    set end_right [expr {$expected ? "ended > [expr {0.9 * $vdd}]" : "ended < [expr {0.1 * $vdd}]"}]
    set stored_wrong [expr {[dict get $plan stored] ? "held < [expr {0.9 * $vdd}]" : "held > [expr {0.1 * $vdd}]"}]
    lappend lines "let t = (\$middle) + $pushout * (\$delay)" "set limit = \"\$&t\"" \
        "meas tran late find v(q) at=\$limit" \
        "meas tran held find v(q) at=[format %.6gn [dict get $plan stored_at]]" \
        "meas tran ended find v(q) at=[format %.6gn [expr {[dict get $plan stop] - 0.001}]]" \
        "let t = ${sign}(late - $half) / $vdd" "set score = \"\$&t\"" \
        "if $stored_wrong" "let t = \$stores + 1" "set stores = \"\$&t\"" "end" \
        "if ${sign}(late - $half) > 0 & $end_right" "set ok = 1" "else" "set ok = 0" "end" \
        "let t = \$count + 1" "set count = \"\$&t\"" \
        "destroy all"
    return $lines
}

# Return nutmeg lines that set the fixed input waveforms of a trial
proc tlchar::input_lines {plan vdd} {
    set lines {}
    dict for {pin points} [dict get $plan inputs] {
        set values {}
        foreach {time level} $points {
            lappend values [format %.6gn $time] [expr {$level ? $vdd : 0}]
        }
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [join $values] 1 [lindex $values end] \]"
    }
    return $lines
}

# Return nutmeg lines that search one constraint or width and print it
# The end that must work gives clk-to-Q, the bracket is halved, and one
# more step is taken where the score, interpolated, crosses zero. A step
# that fails is never reported. The failing end is tried only when every
# halving worked, because any step that failed already bounds the search.
proc tlchar::search_lines {id plan vdd} {
    variable bisections
    check_trial $plan
    set lines [list "echo search $id" {*}[input_lines $plan $vdd]]
    set safe [format %.6ge-9 [dict get $plan safe_end]]
    set failing [format %.6ge-9 [dict get $plan fail_end]]

    # the end that must work, then halve the bracket
    lappend lines "set stores = 0" "set x = $safe" {*}[trial_lines $plan $vdd 1] \
        "set safe_ok = \$ok" "set good = \$x" "set good_score = \$score" \
        "set bad = $failing" "set bad_score = 0" "set failed = 0" "set fail_ok = 0" \
        "if \$safe_ok = 1" "repeat $bisections" \
        "let t = ((\$good) + (\$bad)) / 2" "set x = \"\$&t\"" {*}[trial_lines $plan $vdd] \
        "if \$ok = 1" "set good = \$x" "set good_score = \$score" \
        "else" "set bad = \$x" "set bad_score = \$score" "set failed = 1" "end" \
        "end" "end"

    # the failing end, only when no step failed
    lappend lines "if \$safe_ok = 1 & \$failed = 0" "set x = $failing" {*}[trial_lines $plan $vdd] \
        "set fail_ok = \$ok" "set bad_score = \$score" "end"

    # one interpolated step
    lappend lines "if \$safe_ok = 1 & \$fail_ok = 0" "if (\$good_score) > 0 & (\$bad_score) < 0" \
        "let t = (\$bad) + ((\$good) - (\$bad)) * (\$bad_score) / ((\$bad_score) - (\$good_score))" \
        "set x = \"\$&t\"" {*}[trial_lines $plan $vdd] \
        "if \$ok = 1" "set good = \$x" "end" \
        "end" "end" \
        "echo result $id value=\$good safe_ok=\$safe_ok fail_ok=\$fail_ok stores=\$stores delay=\$delay"
    return $lines
}

# Return nutmeg lines that run one trial at a given value, ns, after the
# safe end that gives its clk-to-Q, and print whether it worked
proc tlchar::probe_lines {id plan vdd value} {
    check_trial $plan
    set lines [list "echo probe $id" {*}[input_lines $plan $vdd]]
    lappend lines "set stores = 0" "set x = [format %.6ge-9 [dict get $plan safe_end]]" {*}[trial_lines $plan $vdd 1] \
        "set safe_ok = \$ok" "set x = [format %.6ge-9 $value]" {*}[trial_lines $plan $vdd] \
        "echo result $id ok=\$ok safe_ok=\$safe_ok stores=\$stores delay=\$delay score=\$score"
    return $lines
}

# Return nutmeg lines of one table transient: the first minterm stores its
# value, and each later minterm is evaluated in a cycle of its own, with its
# supply energy, end level and, where Q switches, clk-to-Q and output slew printed
proc tlchar::cycle_lines {id cell minterms slew load vdd} {
    variable start_ns
    variable high_ns
    variable low_ns
    variable move_after_fall_ns
    variable settle_at_largest_ns
    variable step_ps
    set ramp [ramp $slew]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set settle [expr {$settle_at_largest_ns * $load / [lindex [grid::loads $cell Q] end]}]
    set period [expr {2 * $ramp + $high_ns + $settle + $low_ns}]

    # CLK and inputs
    set clock [list 0 0]
    set inputs {}
    set previous [lindex $minterms 0]
    set rises {}
    for {set cycle 0} {$cycle < [llength $minterms]} {incr cycle} {
        set rise [expr {$start_ns + $cycle * $period}]
        lappend rises $rise
        set fall [expr {$rise + $ramp + $high_ns + $settle}]
        lappend clock $rise 0 [expr {$rise + $ramp}] 1 $fall 1 [expr {$fall + $ramp}] 0
        if {$cycle > 0} {
            set bits [lindex $minterms $cycle]
            set middle [expr {$fall - $period + $ramp + $move_after_fall_ns}]
            set inputs [input_points $cell $inputs $previous $bits $middle $ramp]
            set previous $bits
        } else {
            set inputs [input_points $cell {} $previous $previous 0 $ramp]
        }
    }
    set stop [expr {$start_ns + [llength $minterms] * $period}]
    lappend clock $stop 0

    set lines [list "alter cload = ${load}p" \
        "alter @vclk\[pwl\] = \[ [join [lmap {time level} $clock {string cat [format %.6gn $time] " " [expr {$level ? $vdd : 0}]}]] \]"]
    dict for {pin points} $inputs {
        set values [join [lmap {time level} $points {string cat [format %.6gn $time] " " [expr {$level ? $vdd : 0}]}]]
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ $values [format %.6gn $stop] [expr {[lindex $points end] ? $vdd : 0}] \]"
    }
    lappend lines "tran ${step_ps}p [format %.6gn $stop]"

    # each cycle after the first: supply energy of its CLK-high and CLK-low
    # halves, and clk-to-Q and output slew where Q switches
    set fields {}
    for {set cycle 1} {$cycle < [llength $minterms]} {incr cycle} {
        set rise [lindex $rises $cycle]
        set fall [expr {$rise + $ramp + $high_ns + $settle}]
        set middle [expr {$rise + $ramp / 2.0}]
        set end [expr {$rise + $period}]
        set expected [value $cell [lindex $minterms $cycle]]
        set from [format %.6gn $rise]
        foreach phase {high low} begin [list $rise $fall] finish [list $fall $end] {
            set window "from=[format %.6gn $begin] to=[format %.6gn $finish]"
            lappend lines "meas tran supply_$phase$cycle integ i(vpwr) $window" \
                "meas tran well_$phase$cycle integ i(vpb) $window" \
                "let energy_$phase$cycle = -$vdd * (supply_$phase$cycle + well_$phase$cycle)"
            lappend fields "energy_$phase$cycle=\$&energy_$phase$cycle"
        }
        if {$expected != [value $cell [lindex $minterms $cycle-1]]} {
            set edge [expr {$expected ? "rise" : "fall"}]
            set first [expr {$expected ? $low : $high}]
            set second [expr {$expected ? $high : $low}]
            lappend lines \
                "meas tran c$cycle when v(q)=$half $edge=1 td=$from" \
                "meas tran a$cycle when v(q)=$first $edge=1 td=$from" \
                "meas tran b$cycle when v(q)=$second $edge=1 td=$from" \
                "let delay$cycle = c$cycle - [format %.6gn $middle]" \
                "let slew$cycle = b$cycle - a$cycle"
            lappend fields "delay$cycle=\$&delay$cycle" "slew$cycle=\$&slew$cycle"
        }
        lappend lines "meas tran end$cycle find v(q) at=[format %.6gn [expr {$end - 0.001}]]"
        lappend fields "end$cycle=\$&end$cycle"
    }
    lappend lines "echo result $id high=[format %.6g [expr {$ramp + $high_ns + $settle}]] low=[format %.6g [expr {$ramp + $low_ns}]] [join $fields]" \
        "let t = \$count + 1" "set count = \"\$&t\"" "destroy all"
    return $lines
}

# Return nutmeg lines that measure the input capacitance of every input and
# CLK, each moving alone with CLK high and the other inputs low
proc tlchar::capacitance_lines {cell slew vdd} {
    variable step_ps
    set ramp [ramp $slew]
    set lines {}
    foreach pin [concat [pins $cell] CLK] {
        set others [lmap other [concat [pins $cell] CLK] {expr {$other eq $pin ? [continue] : $other}}]
        foreach other $others {
            set level [expr {$other eq "CLK" ? $vdd : 0}]
            lappend lines "alter @v[string tolower $other]\[pwl\] = \[ 0 $level 1 $level \]"
        }
        set node [string tolower $pin]
        set up 1.0
        set down 3.0
        set points [list 0 0 ${up}n 0 [format %.6gn [expr {$up + $ramp}]] $vdd ${down}n $vdd [format %.6gn [expr {$down + $ramp}]] 0 5n 0]
        lappend lines "alter @v$node\[pwl\] = \[ [join $points] \]" \
            "tran ${step_ps}p 5n" \
            "meas tran up integ i(v$node) from=[format %.6gn [expr {$up - 0.1}]] to=[format %.6gn [expr {$up + $ramp + 0.8}]]" \
            "meas tran down integ i(v$node) from=[format %.6gn [expr {$down - 0.1}]] to=[format %.6gn [expr {$down + $ramp + 0.8}]]" \
            "echo result capacitance_$pin rise=\$&up fall=\$&down" \
            "let t = \$count + 1" "set count = \"\$&t\"" "destroy all"
    }
    return $lines
}

# Return nutmeg lines that sample Q after a short low CLK phase between two minterms
proc tlchar::pulse_screen_lines {id cell from to slew vdd} {
    variable screen_low_ns
    variable screen_samples
    variable step_ps
    set plan [trial $cell low $slew $from $to]
    set x [expr {[ramp $slew] + $screen_low_ns}]
    set clock {}
    foreach {point level} [dict get $plan clock] {
        lappend clock [format %.6gn [at $point $x]] [expr {$level ? $vdd : 0}]
    }
    set lines [list "alter @vclk\[pwl\] = \[ [join $clock] \]"]
    dict for {pin points} [dict get $plan inputs] {
        set values [join [lmap {time level} $points {string cat [format %.6gn $time] " " [expr {$level ? $vdd : 0}]}]]
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ $values [format %.6gn [dict get $plan stop]] [expr {[lindex $points end] ? $vdd : 0}] \]"
    }
    lappend lines "tran ${step_ps}p [format %.6gn [dict get $plan stop]]"
    set middle [at [dict get $plan middle] $x]
    set fields {}
    set index 0
    foreach sample $screen_samples {
        incr index
        lappend lines "meas tran s$index find v(q) at=[format %.6gn [expr {$middle + $sample}]]"
        lappend fields "s$index=\$&s$index"
    }
    lappend lines "echo result $id [join $fields]" "let t = \$count + 1" "set count = \"\$&t\"" "destroy all"
    return $lines
}

# Return the screening deck of transients at one corner
proc tlchar::screen_deck {cell corner netlist} {
    variable slews
    variable constraint_slews
    variable screen_point
    set vdd [dict get [char::corner $corner] vdd]
    lassign $screen_point slew_index load_index
    set slew [lindex $slews $slew_index]
    set load [lindex [grid::loads $cell Q] $load_index]
    set width [llength [pins $cell]]
    set zeros [lrepeat $width 0]
    set ones [lrepeat $width 1]

    set lines [circuit $cell $corner $netlist]
    lappend lines "" ".control" "set count = 0"

    # clk-to-Q of every minterm after the opposite value
    foreach bits [minterms $cell] {
        set other [expr {[value $cell $bits] ? $zeros : $ones}]
        lappend lines {*}[cycle_lines minterm_[word $bits] $cell [list $other $bits $other] $slew $load $vdd]
    }

    # Q after a short low phase, for every pair at T and T - 1
    foreach pair [screened_pairs $cell] {
        lassign $pair from to
        lappend lines {*}[pulse_screen_lines pulse_[word $from]_[word $to] $cell $from $to [lindex $constraint_slews 0] $vdd]
    }
    lappend lines "echo result count transients=\$count" ".endc" ".end" ""
    return [join $lines \n]
}

# Return the ports and lines of the cell's subcircuit in a netlist
proc tlchar::subcircuit {cell netlist} {
    set cells [tlbench::subckts $netlist]
    if {![dict exists $cells [dict get $cell cell]]} {
        fail "$netlist has no subcircuit [dict get $cell cell]"
    }
    return [dict get $cells [dict get $cell cell]]
}

# Return the instance nodes of one copy of the cell, the inputs' in pin
# order and every other port's from a map
proc tlchar::copy_nodes {cell ports inputs others} {
    set nodes {}
    foreach port $ports {
        set position [lsearch -exact [pins $cell] $port]
        lappend nodes [expr {$position >= 0 ? [lindex $inputs $position] : [dict get $others $port]}]
    }
    return $nodes
}

# Return the DC deck that sweeps every move
# Each move has a copy of the cell of its own, with CLK high and
# inl and inr held at VPWR, so that one sweep serves them all.
proc tlchar::dc_deck {cell corner netlist} {
    variable dc_points
    set name [dict get $cell cell]
    set vdd [dict get [char::corner $corner] vdd]
    set subcircuit [subcircuit $cell $netlist]
    set ports [dict get $subcircuit ports]
    set lines [header "flint12t $name move screening at $corner" $corner "reltol=1e-3"]
    lappend lines [tlbench::hold_model $vdd] \
        [tlbench::instrument $name $ports [dict get $subcircuit lines] $vdd] "" \
        "vgnd vgnd 0 0" "vnb vnb 0 0" "vpwr vpwr 0 $vdd" "vpb vpb 0 $vdd" \
        "vhold hold 0 $vdd" "varm arm 0 0" "vk k 0 0" "vx x 0 0"

    # one copy a move, its moving inputs driven from x
    set columns {}
    set index 0
    set seen {}
    foreach move [moves $cell] {
        set from [dict get $move from]
        set to [dict get $move to]
        if {[list $to $from] in $seen} {
            continue
        }
        lappend seen [list $from $to]
        incr index
        set inputs {}
        foreach pin [pins $cell] old $from new $to {
            if {$old == $new} {
                lappend inputs [expr {$old ? "vpwr" : "vgnd"}]
            } elseif {$new} {
                lappend inputs m${index}_$pin
                lappend lines "em${index}_$pin m${index}_$pin 0 x 0 1"
            } else {
                lappend inputs m${index}_$pin
                lappend lines "em${index}_$pin m${index}_$pin vpwr x 0 -1"
            }
        }
        set others [dict create CLK vpwr Q qm$index VGND vgnd VNB vnb VPB vpb VPWR vpwr]
        lappend lines "xm$index [join [copy_nodes $cell $ports $inputs $others]] k k hold arm $name"
        lappend columns "move_[word $from]_[word $to]" "i(v.xm$index.vholdr) - i(v.xm$index.vholdl)"
    }

    lappend lines "" ".control" "dc vx 0 $vdd [expr {$vdd / $dc_points}]"
    set names {}
    foreach {column expression} $columns {
        lappend lines "let $column = $expression"
        lappend names $column
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata dc.txt [join $names]" \
        "echo result dc columns=[llength $names]" ".endc" ".end" ""
    return [join $lines \n]
}

# Return the leakage deck: one copy of the cell for every input state and
# stored value, CLK high, each set to its stored value by node sets
proc tlchar::leakage_deck {cell corner netlist} {
    variable stored_nets
    set name [dict get $cell cell]
    set vdd [dict get [char::corner $corner] vdd]
    set subcircuit [subcircuit $cell $netlist]
    set ports [dict get $subcircuit ports]
    set body " [join [dict get $subcircuit lines] { }] "
    foreach net $stored_nets {
        if {![string match "* $net *" $body]} {
            fail "$name has no net $net to store a value on"
        }
    }
    set lines [header "flint12t $name leakage at $corner" $corner]
    lappend lines ".include [file normalize $netlist]" "" "vgnd vgnd 0 0" "vnb vnb 0 0"
    set control {}
    foreach stored {0 1} {
        foreach bits [minterms $cell] {
            set id [word $bits]_$stored
            set inputs [lmap bit $bits {expr {$bit ? "vpwr$id" : "vgnd"}}]
            set others [dict create CLK vpwr$id Q q$id VGND vgnd VNB vnb VPB vpb$id VPWR vpwr$id]
            lappend lines "x$id [join [copy_nodes $cell $ports $inputs $others]] $name" \
                "vpwr$id vpwr$id 0 $vdd" "vpb$id vpb$id 0 $vdd"

            # Q = 1 leaves sl low, sb high, rb low and lqb low
            set high [expr {$stored ? $vdd : 0}]
            set low [expr {$stored ? 0 : $vdd}]
            foreach net $stored_nets level [list $low $high $high $low $high $low] {
                lappend lines ".nodeset v(x$id.$net)=$level"
            }
            lappend lines ".nodeset v(q$id)=$high"
            lappend control "let power = -$vdd * (i(vpwr$id) + i(vpb$id))" \
                "echo result leakage_$id power=\$&power q=\$&v(q$id)"
        }
    }
    lappend lines "" ".control" "op" {*}$control ".endc" ".end" ""
    return [join $lines \n]
}

# Return the main deck of a cell at one corner: delay tables, searches and capacitances
proc tlchar::main_deck {cell corner netlist screen} {
    variable slews
    variable constraint_slews
    set vdd [dict get [char::corner $corner] vdd]
    set loads [grid::loads $cell Q]
    set arcs [dict get $screen arcs]
    set width [llength [pins $cell]]
    set zeros [lrepeat $width 0]
    set lines [circuit $cell $corner $netlist]
    lappend lines "" ".control" "set count = 0" "set delay = 0"

    # delay tables: one transient for the slow arcs, one for the fast
    set bits [dict map {key word} $arcs {split $word ""}]
    set index 0
    foreach slew $slews {
        foreach load $loads {
            incr index
            foreach pace {slow fast} {
                set sequence [list $zeros [dict get $bits rise_$pace] [dict get $bits fall_$pace]]
                lappend lines {*}[cycle_lines table_${index}_$pace $cell $sequence $slew $load $vdd]
            }
        }
    }

    # CLK energy with Q standing at either value, at the least load
    set ones [lrepeat $width 1]
    foreach slew $slews position {1 2 3 4 5 6 7} {
        lappend lines {*}[cycle_lines clock_$position $cell [list $zeros $zeros $ones $ones] $slew [lindex $loads 0] $vdd]
    }

    # setup and hold of the screened moves, and the pulse widths, at the least load
    lappend lines "alter cload = [lindex $loads 0]p"
    foreach search [dict get $screen searches] {
        lassign $search kind name
        lassign [split $name _] from to
        foreach slew $constraint_slews position {1 2 3} {
            set plan [trial $cell $kind $slew [split $from ""] [split $to ""]]
            lappend lines {*}[search_lines ${kind}_${name}_$position $plan $vdd]
        }
    }
    foreach {kind name} [dict get $screen widths] {
        lassign [split $name _] from to
        foreach slew $constraint_slews position {1 2 3} {
            set plan [trial $cell $kind $slew [split $from ""] [split $to ""]]
            lappend lines {*}[search_lines ${kind}_${name}_$position $plan $vdd]
        }
    }

    # input capacitance at the reference slew
    lassign [grid::reference $cell Q] reference_slew
    lappend lines {*}[capacitance_lines $cell $reference_slew $vdd]
    lappend lines "echo result count transients=\$count" ".endc" ".end" ""
    return [join $lines \n]
}

# Results

# Return the results that a deck printed as "result ID key=value ..."
proc tlchar::results {text} {
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [string match "*failed!*" $line]
                || [string match "*Timestep too small*" $line]} {
            fail "ngspice: $line"
        }
        if {![string match "result *" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set id [lindex $fields 1]
        if {$id eq "" || [dict exists $result $id]} {
            fail "result '$id' is missing its name or printed twice"
        }
        set values [dict create]
        foreach field [lrange $fields 2 end] {
            if {![regexp {^(\w+)=(.*)$} $field -> key value] || ![view::is_number $value]} {
                fail "result $id has an unreadable field '$field'"
            }
            dict set values $key [expr {double($value)}]
        }
        dict set result $id $values
    }
    return $result
}

# Return one figure of a result, or fail naming it
proc tlchar::figure {results id key} {
    if {![dict exists $results $id]} {
        fail "no result $id"
    }
    if {![dict exists $results $id $key]} {
        fail "result $id has no $key"
    }
    return [dict get $results $id $key]
}

# Return the crossing of every move from the written DC sweep
proc tlchar::read_sweep {path cell vdd} {
    set rows [split [string trim [tlbench::read_text $path "DC sweep"]] \n]
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    set columns [dict create]
    foreach row [lrange $rows 1 end] {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $header]} {
            fail "$path has a row of [llength $values] values under [llength $header] names"
        }
        foreach name $header value $values {
            if {![view::is_number $value]} {
                fail "$path holds '$value' under $name"
            }
            dict lappend columns $name $value
        }
    }
    if {[dict size $columns] == 0 || [llength [lindex [dict values $columns] 0]] < 2} {
        fail "$path holds no sweep"
    }
    set scale [lindex $header 0]
    set points [lmap value [dict get $columns $scale] {expr {$value / $vdd}}]
    set crossings [dict create]
    foreach move [moves $cell] {
        set name [move_name $move]
        set reverse "[word [dict get $move to]]_[word [dict get $move from]]"
        if {[dict exists $columns move_$name]} {
            dict set crossings $name [crossing $points [dict get $columns move_$name]]
        } elseif {[dict exists $columns move_$reverse]} {
            dict set crossings $name [expr {1.0 - [crossing $points [dict get $columns move_$reverse]]}]
        } else {
            fail "$path has no sweep of the move $name"
        }
    }
    return $crossings
}

# Return the screened choices of a cell from its DC sweep and screening transients
proc tlchar::choices {cell crossings results vdd} {
    variable screen_samples
    set width [llength [pins $cell]]

    # slowest and fastest minterm of each Q edge
    set delays [dict create]
    foreach bits [minterms $cell] {
        set id minterm_[word $bits]
        set end [figure $results $id end1]
        if {abs($end - ([value $cell $bits] ? $vdd : 0)) > 0.1 * $vdd} {
            fail "minterm [word $bits] ends its cycle at $end V"
        }
        dict set delays [word $bits] [expr {[figure $results $id delay1] * 1e9}]
    }
    set arcs [arcs $cell $delays]

    # worst low CLK width pair of each sense
    set pulses [dict create]
    foreach pair [screened_pairs $cell] {
        lassign $pair from to
        set name [word $from]_[word $to]
        set levels {}
        for {set index 1} {$index <= [llength $screen_samples]} {incr index} {
            lappend levels [figure $results pulse_$name s$index]
        }
        dict set pulses $name [sampled_delay $screen_samples $levels [value $cell $to] $vdd]
    }
    set pairs [pulse_pairs $cell $pulses]

    set widths [list \
        high [word [lrepeat $width 0]]_[dict get $arcs rise_slow] \
        high [word [lrepeat $width 1]]_[dict get $arcs fall_slow] \
        low [dict get $pairs low_1] low [dict get $pairs low_0]]
    return [dict create arcs [lmap {key word} $arcs {list $key $word}] searches [searches $cell $crossings] \
        widths $widths crossings $crossings delays $delays pulses $pulses]
}

# Screen a cell at tt and write its choices
proc tlchar::screen {specfile name output} {
    set corner tt_025C_1v80
    set cell [spec::cell [spec::load $specfile] $name]
    set vdd [dict get [char::corner $corner] vdd]
    set full [dict get $cell cell]
    set netlist [file join $char::root build extracted $full.spice]
    set folder [file join $char::root build char $corner $name screen]
    set begin [clock milliseconds]

    set text [char::simulate [file join $folder dc] [dc_deck $cell $corner $netlist]]
    figure [results $text] dc columns
    set crossings [read_sweep [file join $folder dc dc.txt] $cell $vdd]

    set results [results [char::simulate [file join $folder tran] [screen_deck $cell $corner $netlist]]]
    set count [expr {int([figure $results count transients])}]
    set choices [choices $cell $crossings $results $vdd]

    set lines [list "# written by tclsh char/tl.tcl screen $specfile $name $output"]
    dict for {key value} $choices {
        lappend lines [list $key $value]
    }
    view::write [join $lines \n]\n $output
    puts [format "char: %s screened at %s: %d moves, %d searches, %d transients and one DC sweep in %.1f s" \
        $full $corner [dict size $crossings] [llength [dict get $choices searches]] $count \
        [expr {([clock milliseconds] - $begin) / 1000.0}]]
}

# Return the choices that a screening wrote
proc tlchar::read_screen {path} {
    set result [dict create]
    foreach line [split [tlbench::read_text $path screening] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            fail "$path has an unreadable line: $line"
        }
        dict set result {*}$line
    }
    foreach key {arcs searches widths} {
        if {![dict exists $result $key] || [llength [dict get $result $key]] == 0} {
            fail "$path has no $key"
        }
    }
    set arcs [dict create]
    foreach pair [dict get $result arcs] {
        dict set arcs {*}$pair
    }
    dict set result arcs $arcs
    return $result
}

# Return the constraint of one search at one slew, ns, or fail on a search that could not decide
proc tlchar::searched {results id kind} {
    set value [expr {[figure $results $id value] * 1e9}]
    if {[figure $results $id stores] != 0} {
        fail "$id: the first cycle did not store its value"
    }
    if {[figure $results $id safe_ok] != 1} {
        fail "$id: the cell fails even at the safe end of the bracket"
    }
    if {[figure $results $id fail_ok] != 0} {
        if {$kind in {setup hold}} {
            fail "$id: the cell works even at the failing end of the bracket"
        }
    }
    return $value
}

# Return the setup and hold of every pin, edge and slew, ns, each the longest
# over the searched moves in which that pin pushed f with that edge
proc tlchar::constraint_tables {cell searches results} {
    set constraints [dict create]
    foreach search $searches {
        lassign $search kind name
        lassign [split $name _] from to
        set move [move $cell [split $from ""] [split $to ""]]
        foreach position {1 2 3} {
            set value [searched $results ${kind}_${name}_$position $kind]
            dict for {pin edge} [dict get $move pushing] {
                set key [list $kind $pin $edge $position]
                if {![dict exists $constraints $key] || $value > [dict get $constraints $key]} {
                    dict set constraints $key $value
                }
            }
        }
    }
    foreach kind {setup hold} {
        foreach pin [pins $cell] {
            foreach edge {rise fall} {
                foreach position {1 2 3} {
                    if {![dict exists $constraints [list $kind $pin $edge $position]]} {
                        fail "no $kind search moved $pin with a $edge"
                    }
                }
            }
        }
    }
    return $constraints
}

# Return the least high and low CLK widths of every slew, ns, the longest over the screened pairs
# A width that works even at the bracket's short end is that end, a pulse no
# shorter than its own edges.
proc tlchar::width_tables {widths results} {
    variable constraint_slews
    variable brackets
    set result [dict create]
    foreach {kind name} $widths {
        foreach position {1 2 3} slew $constraint_slews {
            set id ${kind}_${name}_$position
            set value [searched $results $id $kind]
            if {[figure $results $id fail_ok] != 0} {
                set value [expr {[ramp $slew] + [lindex [dict get $brackets $kind] 0]}]
            }
            set key [list $kind $position]
            if {![dict exists $result $key] || $value > [dict get $result $key]} {
                dict set result $key $value
            }
        }
    }
    foreach kind {high low} {
        foreach position {1 2 3} {
            if {![dict exists $result [list $kind $position]]} {
                fail "no $kind CLK width was searched"
            }
        }
    }
    return $result
}

# Return the Liberty figures of a cell from its results, in ns, pF, pJ and nW
proc tlchar::figures {cell corner screen results leakage} {
    variable slews
    set vdd [dict get [char::corner $corner] vdd]
    set loads [grid::loads $cell Q]

    # leakage of every input state and stored value
    set states {}
    set total 0.0
    foreach stored {0 1} {
        foreach bits [minterms $cell] {
            set id leakage_[word $bits]_$stored
            set power [figure $leakage $id power]
            set q [figure $leakage $id q]
            if {abs($q - ($stored ? $vdd : 0)) > 0.1 * $vdd} {
                fail "$id: Q sits at $q V, so the operating point lost the stored value"
            }
            if {$power <= 0} {
                fail "$id: the leakage is $power W"
            }
            lappend states [list [when $cell $bits CLK {*}[expr {$stored ? "Q" : "!Q"}]] [expr {$power * 1e9}]]
            set total [expr {$total + $power}]
        }
    }
    set mean [expr {$total / [llength $states]}]

    # delay, slew and energy tables
    set tables [dict create]
    set index 0
    foreach slew $slews {
        foreach load $loads {
            incr index
            foreach pace {slow fast} {
                set id table_${index}_$pace
                set high [expr {[figure $results $id high] * 1e-9}]
                foreach cycle {1 2} edge {rise fall} {
                    set end [figure $results $id end$cycle]
                    if {abs($end - ($edge eq "rise" ? $vdd : 0)) > 0.02 * $vdd} {
                        fail "$id: Q ends cycle $cycle at $end V"
                    }
                    set delay [figure $results $id delay$cycle]
                    set transition [figure $results $id slew$cycle]
                    if {$delay <= 0 || $delay > 1e-7 || $transition <= 0 || $transition > 1e-7} {
                        fail "$id: clk-to-Q $delay s or slew $transition s of cycle $cycle is out of range"
                    }
                    dict lappend tables cell_${edge}_$pace [expr {$delay * 1e9}]
                    dict lappend tables ${edge}_transition_$pace [expr {$transition * 1e9}]
                    if {$pace eq "slow"} {
                        set energy [expr {[figure $results $id energy_high$cycle] - $mean * $high}]
                        if {$edge eq "rise"} {
                            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
                        }
                        dict lappend tables ${edge}_power [expr {$energy * 1e12}]
                    }
                }
            }
        }
    }

    # CLK energy of each edge with Q standing, the mean of both stored values
    foreach position {1 2 3 4 5 6 7} {
        set id clock_$position
        foreach phase {high low} edge {rise fall} {
            set duration [expr {[figure $results $id $phase] * 1e-9}]
            set total 0.0
            foreach cycle {1 3} {
                set total [expr {$total + [figure $results $id energy_$phase$cycle] - $mean * $duration}]
            }
            dict lappend tables clock_${edge}_power [expr {$total / 2.0 * 1e12}]
        }
    }

    set constraints [constraint_tables $cell [dict get $screen searches] $results]
    set widths [width_tables [dict get $screen widths] $results]

    # input capacitance, charge over swing
    set capacitance [dict create]
    foreach pin [concat [pins $cell] CLK] {
        foreach edge {rise fall} {
            dict set capacitance $pin $edge [expr {abs([figure $results capacitance_$pin $edge]) / $vdd * 1e12}]
        }
    }

    set transitions [concat {*}[lmap key {rise_transition_slow fall_transition_slow rise_transition_fast fall_transition_fast} {dict get $tables $key}]]
    return [dict create leakage $states cell_leakage [expr {$mean * 1e9}] tables $tables \
        constraints $constraints widths $widths capacitance $capacitance \
        max_transition [char::greatest $transitions]]
}

# Characterise one cell at one corner and write its Liberty cell group
proc tlchar::run {specfile corner name screenfile output} {
    variable slews
    variable constraint_slews
    variable max_slew
    set cell [spec::cell [spec::load $specfile] $name]
    if {[dict get $cell kind] ne "tl"} {
        fail "$name is not a threshold cell"
    }
    char::corner $corner
    set full [dict get $cell cell]
    set netlist [file join $char::root build extracted $full.spice]
    set lef [file join $char::root build views lef $full.lef]
    set folder [file join $char::root build char $corner $name]
    set screen [read_screen $screenfile]
    set begin [clock milliseconds]

    set results [results [char::simulate [file join $folder main] [main_deck $cell $corner $netlist $screen]]]
    set leakage [results [char::simulate [file join $folder leakage] [leakage_deck $cell $corner $netlist]]]
    set count [expr {int([figure $results count transients])}]
    set figures [figures $cell $corner $screen $results $leakage]

    set arcs [dict create]
    dict for {key word} [dict get $screen arcs] {
        dict set arcs $key [when $cell [split $word ""]]
    }
    set group [liberty::sequential $full [liberty::area $lef] [pins $cell] [products $cell] $arcs \
        $slews [grid::loads $cell Q] $constraint_slews $max_slew $figures]
    view::write $group\n $output
    puts [format "char: %s at %s: %d transients and 1 operating point in %.1f s" \
        $full $corner $count [expr {([clock milliseconds] - $begin) / 1000.0}]]
}

if {[info script] eq $::argv0} {
    if {[catch {
        if {[lindex $argv 0] eq "screen" && [llength $argv] == 4} {
            tlchar::screen {*}[lrange $argv 1 end]
        } elseif {[llength $argv] == 5} {
            tlchar::run {*}$argv
        } else {
            tlchar::fail "usage: tclsh char/tl.tcl screen SPECFILE CELL OUTPUT, or SPECFILE CORNER CELL SCREEN OUTPUT"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
