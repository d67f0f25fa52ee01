# flint12t threshold cell painter

namespace eval paint {}

namespace eval tl {
    variable axis 0
    variable side -1

    # vertical plan, um
    variable n_low 0.245
    variable bottom_row {0.245 0.785}
    variable top_row {1.055 1.595}
    variable p_top 3.73
    variable poly_over 0.13

    # tile columns from the axis
    variable bridge 5
    variable pair {5 8 11 14 17}
    variable pair_pad 11
    variable strip_end 34
    variable footer {34 36 38 40}
    variable footer_pad 37
    variable inverter {40 41 42}
    variable cap {2 25}
    variable cap_pad 3
    # capacitor's inner contacts, um toward the axis from their column
    variable cap_nudge 0.03
    variable precharge {25 27 29 31}
    variable load {34 37 40}
    variable load_pad 39
    variable half 42

    # tracks
    variable tail_track 1
    variable net_track 2
    variable clock_track 3
    variable set_track 4
    variable gate_track 5
    variable left_track 6
    variable right_track 7
}

# Return the absolute column and x of a tile place
proc tl::col {p} {
    variable axis
    variable side
    return [expr {$axis + $side * $p}]
}

proc tl::x {p} {
    return [route::x [col $p]]
}

# Return a tile net by its role on the side being drawn
proc tl::net {role} {
    variable side
    set names [expr {$side < 0
        ? {in inl other_in inr s sl other_s sr b sb other_b rb}
        : {in inr other_in inl s sr other_s sl b rb other_b sb}}]
    if {[dict exists $names $role]} {
        return [dict get $names $role]
    }
    return $role
}

# Paint a layer between two tile places and two heights
proc tl::rect {layer p1 p2 y1 y2 {grow 0}} {
    set a [x $p1]
    set b [x $p2]
    paint::rect $layer [expr {min($a, $b) - $grow}] $y1 [expr {max($a, $b) + $grow}] $y2
}

# Paint diffusion from one contact column to another
proc tl::diff {type p1 p2 y1 y2} {
    rect [expr {$type eq "n" ? "ndiffusion" : "pdiffusion"}] $p1 $p2 $y1 $y2 0.145
}

# Paint contacts on tracks in a column, and the li strip over them
proc tl::contacts {type p tracks} {
    set layer [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    foreach j $tracks {
        set y [route::y $j]
        rect $layer $p $p [expr {$y - 0.085}] [expr {$y + 0.085}] 0.085
    }
}

# Paint an li strip from track j1 to j2, 0.08 past the end nodes, and claim it
proc tl::strip {net p j1 j2} {
    rect locali $p $p [expr {[route::y $j1] - 0.165}] [expr {[route::y $j2] + 0.165}] 0.085
    for {set j $j1} {$j <= $j2} {incr j} {
        route::claim [net $net] li [col $p] $j
    }
}

# Claim a straight run of nodes on one layer
proc tl::wire {net layer p1 j1 p2 j2} {
    set net [net $net]
    if {$p1 == $p2} {
        for {set j [expr {min($j1, $j2)}]} {$j <= max($j1, $j2)} {incr j} {
            route::claim $net $layer [col $p1] $j
        }
    } else {
        for {set p [expr {min($p1, $p2)}]} {$p <= max($p1, $p2)} {incr p} {
            route::claim $net $layer [col $p] $j1
        }
    }
}

# Claim an mcon and the nodes it joins
proc tl::via {net p j} {
    set net [net $net]
    set c [col $p]
    route::claim $net li $c $j
    route::claim $net m1 $c $j
    set route::vias($c,$j) $net
}

# Fill li between two columns about a track, where a strip's end and a
# wire beside it would leave a notch
proc tl::fill {p1 p2 j} {
    set y [route::y $j]
    rect locali $p1 $p2 [expr {$y - 0.165}] [expr {$y + 0.165}] 0.085
}

# Return the capacitor's gate as {inner outer} places: its outer edge
# 0.25 um inside the diffusion's outer end (poly.7)
proc tl::cap_gate {devices} {
    variable cap
    set outer [expr {[lindex $cap 1] + 0.326 - 0.25 / 0.23}]
    return [list [expr {$outer - [dict get $devices MCAPPINL l] / 0.23}] $outer]
}

# Paint a poly contact with its li pad on a track and claim the pad
proc tl::pad {net p j} {
    set y [route::y $j]
    rect poly $p $p [expr {$y - 0.165}] [expr {$y + 0.165}] 0.135
    rect polycont $p $p [expr {$y - 0.085}] [expr {$y + 0.085}] 0.085
    rect locali $p $p [expr {$y - 0.085}] [expr {$y + 0.085}] 0.165
    route::claim [net $net] li [col $p] $j
}

# Paint a finger: its device over the diffusion and its poly
proc tl::finger {type p l y1 y2 poly1 poly2} {
    set half [expr {$l / 2}]
    rect [expr {$type eq "n" ? "scnmos" : "scpmoshvt"}] $p $p $y1 $y2 $half
    rect poly $p $p $poly1 $poly2 $half
}

# Paint an li drop from a node to a rail
proc tl::drop {net p j} {
    set height [flint12t::get height_um]
    set y [route::y $j]
    if {$net eq "VGND"} {
        rect locali $p $p 0 $y 0.085
        wire VGND li $p 1 $p $j
    } else {
        rect locali $p $p $y $height 0.085
        wire VPWR li $p $j $p 10
    }
}

# Return the leg strip: its lines, each {kind center left_gate right_gate},
# and its contact columns, each {p net rows}
# Full lines hold a finger in both rows under one poly line; a half line
# holds one, in the top row (t) or the bottom row (b), and the other row has
# a gap under it. The last input's two fingers are the left halves, and the
# reference's and dummies' odd fingers the right ones.
proc tl::strip_plan {cell devices} {
    set pins [lrange $devices::inputs 0 [llength [dict get $cell weights]]-1]

    # line counts from the device list's legs, two fingers a unit
    set weights [lmap pin $pins {expr {[dict get $devices ML$pin nf] / 2}}]
    if {[lindex $weights end] != 1} {
        error "paint: [dict get $cell cell] needs a last weight of 1 for the strip's half lines"
    }
    set left {}
    foreach weight [lrange $weights 0 end-1] pin [lrange $pins 0 end-1] {
        for {set k 0} {$k < $weight} {incr k} {
            lappend left [lindex $pins [lsearch $pins $pin]]
        }
    }
    set ref [dict get $devices MREF nf]
    set dum [expr {[dict exists $devices MDUM] ? [dict get $devices MDUM nf] : 0}]
    if {$ref % 2 == 0 || $dum % 2 == 0} {
        error "paint: [dict get $cell cell] needs odd reference and dummy counts, has $ref and $dum"
    }
    set right [concat [lrepeat [expr {$ref / 2}] VPWR] [lrepeat [expr {$dum / 2}] VGND]]
    if {[llength $left] != [llength $right]} {
        error "paint: [dict get $cell cell] has [llength $left] full input lines and [llength $right] reference lines"
    }

    # lines, full ones nearest the pair
    set lines {}
    foreach l $left r $right {
        lappend lines [list f $l $r]
    }
    lappend lines [list t [lindex $pins end] VGND] [list b [lindex $pins end] VPWR]

    # contact columns, so that the strip ends on tail at the footer
    variable strip_end
    set widths [lmap line $lines {expr {[lindex $line 0] eq "f" ? 3 : 4}}]
    set p [expr {$strip_end - [tcl::mathop::+ {*}$widths]}]
    set net [expr {[llength $lines] % 2 ? "in" : "tail"}]
    set columns [list $p]
    set centers {}
    foreach w $widths {
        lappend centers [expr {$p + $w / 2.0}]
        incr p $w
        lappend columns $p
    }
    set result {}
    foreach line $lines center $centers {
        lappend result [linsert $line 1 $center]
    }
    set nets {}
    foreach c $columns {
        lappend nets $net
        set net [expr {$net eq "in" ? "tail" : "in"}]
    }
    return [dict create lines $result columns $columns nets $nets]
}

# Return the pads of the strip's gates on one side: {net p first last} for
# each run of lines with one gate, the pad on the least even column that
# keeps four columns from the last pad
proc tl::strip_pads {plan which l} {
    set reach [expr {$l / 2 / 0.23}]
    set runs {}
    foreach line [dict get $plan lines] {
        lassign $line kind center gl gr
        set gate [expr {$which eq "left" ? $gl : $gr}]
        if {[llength $runs] && [lindex $runs end 0] eq $gate} {
            lset runs end 2 $center
            lset runs end 3 [concat [lindex $runs end 3] $kind]
        } else {
            lappend runs [list $gate $center $center $kind]
        }
    }
    set result {}
    set last -100
    foreach run $runs {
        lassign $run gate first final kinds
        set low [expr {$first - $reach - 0.5}]
        set high [expr {$final + $reach}]
        set p [expr {max(int(ceil($low - 1e-9)), $last + 4)}]
        if {$p % 2 == 0} {
            incr p
        }
        variable precharge
        while {abs($p - [lindex $precharge 2]) < 2} {
            incr p 2
        }
        if {$p > $high + 1e-9} {
            error "paint: no pad column for gate $gate between $low and $high"
        }
        lappend result [list $gate $p $first $final $kinds]
        if {$gate ne "VGND" || $which eq "left"} {
            set last $p
        }
    }
    return $result
}

# Paint one side of the sense tile
proc tl::half {cell devices plan} {
    variable side
    variable bottom_row
    variable top_row
    variable n_low
    variable p_top
    variable poly_over
    variable bridge
    variable pair
    variable pair_pad
    variable footer
    variable footer_pad
    variable inverter
    variable cap
    variable cap_pad
    variable cap_nudge
    variable precharge
    variable load
    variable load_pad
    variable tail_track
    variable net_track
    variable clock_track
    variable set_track
    variable gate_track
    variable left_track
    variable right_track
    set own_track [expr {$side < 0 ? $left_track : $right_track}]
    set other_track [expr {$side < 0 ? $right_track : $left_track}]
    set pad_low [expr {[route::y $set_track] - 0.165}]
    set pad_high [expr {[route::y $set_track] + 0.165}]
    set gate_low [expr {[route::y $gate_track] - 0.165}]
    set gate_high [expr {[route::y $gate_track] + 0.165}]
    set clock_low [expr {[route::y $right_track] - 0.165}]
    set clock_high [expr {[route::y $right_track] + 0.165}]

    # sense pair, one finger between each two contact columns
    set pair_w [dict get $devices MPAIRL w]
    set pair_l [dict get $devices MPAIRL l]
    set pair_top [expr {$n_low + $pair_w}]
    if {$pair_top > $gate_low + 0.08 - 0.19 + 1e-9} {
        error "paint: pair fingers of $pair_w um reach the gate contacts"
    }
    # where the pair's last column starts an odd strip, the pair's diffusion
    # stops short of the strip's first finger between the two rows
    set pair_end [expr {[lindex $pair end] + ([lindex [dict get $plan columns] 0] == [lindex $pair end] ? 0.28 : 0.63)}]
    rect ndiffusion [expr {[lindex $pair 0] - 0.3}] $pair_end $n_low $pair_top
    foreach a [lrange $pair 0 end-1] b [lrange $pair 1 end] {
        finger n [expr {($a + $b) / 2.0}] $pair_l $n_low $pair_top [expr {$n_low - $poly_over}] $gate_high
    }
    rect poly [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}] [expr {([lindex $pair end-1] + [lindex $pair end]) / 2.0}] \
        $gate_low $gate_high [expr {$pair_l / 2}]
    pad other_s $pair_pad $gate_track
    foreach p $pair net {in s in s in} {
        if {$p == [lindex [dict get $plan columns] 0] || $p == [lindex $pair 0]} {
            contacts n $p 1
        } else {
            contacts n $p {1 2}
        }
        if {$net eq "s"} {
            # the drains run on past both sense tracks to track 10, so that
            # each side's are crossed by sb's track and by rb's stub alike
            strip s $p 1 10
            via s $p $own_track
        } else {
            strip in $p 1 2
            via in $p $net_track
        }
    }
    wire other_s li $pair_pad $gate_track $pair_pad $other_track
    via other_s $pair_pad $other_track

    # leg strip, two diffusion rows; the first column of an odd strip is
    # the pair's last, where the top row stops short of the pair's finger
    # and takes no contact
    set leg_l [dict get $devices MREF l]
    set columns [dict get $plan columns]
    set nets [dict get $plan nets]
    set lines [dict get $plan lines]
    foreach line $lines a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        set kind [lindex $line 0]
        if {$kind in {f b}} {
            rect ndiffusion [expr {$a - 0.63}] [expr {$b + 0.63}] {*}$bottom_row
        }
        if {$kind in {f t}} {
            set from [expr {$a == [lindex $pair end] ? $a - 0.5 : $a - 0.63}]
            rect ndiffusion $from [expr {$b + 0.63}] {*}$top_row
        }
    }
    foreach p $columns net $nets k [lsearch -all $columns *] {
        set rows {}
        foreach line [list [lindex $lines [expr {$k - 1}]] [lindex $lines $k]] {
            switch [lindex $line 0] {
                f { lappend rows 1 3 }
                t { lappend rows 3 }
                b { lappend rows 1 }
            }
        }
        set rows [lsort -unique -integer $rows]
        if {$p == [lindex $pair end]} {
            set rows {1}
        }
        if {$p == [lindex $footer 0]} {
            set rows {1}
        }
        contacts n $p $rows
        strip $net $p [lindex $rows 0] [expr {max([lindex $rows end], $net eq "in" ? $net_track : 1)}]
        if {$net eq "in"} {
            via in $p $net_track
        } else {
            via tail $p $tail_track
        }
    }
    foreach line $lines {
        lassign $line kind center
        set low [expr {($kind eq "t" ? [lindex $top_row 0] : [lindex $bottom_row 0]) - $poly_over}]
        if {$kind in {f b}} {
            rect scnmos $center $center {*}$bottom_row [expr {$leg_l / 2}]
        }
        if {$kind in {f t}} {
            rect scnmos $center $center {*}$top_row [expr {$leg_l / 2}]
        }
        rect poly $center $center $low $gate_high [expr {$leg_l / 2}]
    }

    # strip gates: input pads on the left, ties on the right
    set which [expr {$side < 0 ? "left" : "right"}]
    set reach [expr {$leg_l / 2 / 0.23}]
    foreach run [strip_pads $plan $which $leg_l] {
        lassign $run gate p first final kinds
        rect poly [expr {$first - $reach}] [expr {$final + $reach}] $gate_low $gate_high
        if {$gate eq "VGND"} {
            # dummies take the capacitor's poly, which is on VGND
            set k 0
            foreach line $lines {
                lassign $line kind center
                if {[lindex $line 3] eq "VGND" && $kind eq "f"} {
                    if {$center + $reach < [lindex $cap 1] - 1} {
                        error "paint: dummy line at $center is not under the capacitor"
                    }
                    # the stub stops at the capacitor's outer edge, at least 0.15 um wide (poly.1a)
                    set end [expr {min($center + $reach, [lindex [cap_gate $devices] 1])}]
                    rect poly [expr {min($center - $reach, $end - 0.15 / 0.23)}] $end $gate_low \
                        [expr {$p_top - [dict get $devices MCAPPINL w] - 0.08}]
                    incr k
                }
            }
            if {$k == 0} {
                error "paint: dummy lines with no full line under the capacitor"
            }
            continue
        }
        rect poly [expr {min($p - 0.587, $first - $reach)}] [expr {max($p + 0.587, $final + $reach)}] $gate_low $gate_high
        pad $gate $p $gate_track
        if {$gate eq "VPWR" && $p == [lindex $precharge end]} {
            wire VPWR li $p $gate_track $p 9
        } elseif {$gate eq "VPWR"} {
            drop VPWR $p $gate_track
        }
    }

    # footer
    set foot_w [dict get $devices MFOOT w]
    set foot_l [dict get $devices MFOOT l]
    set foot_top [expr {$n_low + $foot_w}]
    if {$foot_top > $pad_low - 0.075 + 1e-9} {
        error "paint: footer fingers of $foot_w um reach the footer's gate bar"
    }
    if {abs($foot_w - [dict get $devices MSNSB w]) > 1e-6} {
        error "paint: the footer's $foot_w um fingers and the sense inverter's [dict get $devices MSNSB w] um share a column and must be equal"
    }
    diff n [lindex $footer 0] [lindex $footer end] $n_low $foot_top
    foreach a [lrange $footer 0 end-1] b [lrange $footer 1 end] {
        finger n [expr {($a + $b) / 2.0}] $foot_l $n_low $foot_top [expr {$n_low - $poly_over}] $pad_high
    }
    set first_gate [expr {([lindex $footer 0] + [lindex $footer 1]) / 2.0}]
    set last_gate [expr {([lindex $footer end-1] + [lindex $footer end]) / 2.0}]
    rect poly $first_gate $last_gate $pad_low $pad_high [expr {$foot_l / 2}]
    pad clkd $footer_pad $set_track
    wire clkd li $footer_pad $clock_track $footer_pad $set_track
    via clkd $footer_pad $clock_track
    foreach p [lrange $footer 1 end] net {VGND tail VGND} {
        contacts n $p 1
        if {$net eq "VGND"} {
            rect locali $p $p 0 [expr {[route::y 1] + 0.165}] 0.085
            route::claim VGND li [col $p] 1
        } else {
            strip tail $p 1 1
            via tail $p $tail_track
        }
    }

    # sense inverter, n side; its contacts stay on track 1 so that the clock
    # feed can pass on track 3
    lassign $inverter source gate out
    set inv_l [dict get $devices MSNSB l]
    set inv_n [expr {$n_low + [dict get $devices MSNSB w]}]
    set inv_p [expr {$p_top - [dict get $devices MSPSB w]}]
    diff n $source $out $n_low $inv_n
    contacts n $out 1
    strip b $out 1 1
    rect scnmos $gate $gate $n_low $inv_n [expr {$inv_l / 2}]
    rect scpmoshvt $gate $gate $inv_p $p_top [expr {$inv_l / 2}]
    rect poly $gate $gate [expr {$n_low - $poly_over}] [expr {$p_top + $poly_over}] [expr {$inv_l / 2}]
    pad s $gate $gate_track
    wire s li $gate $gate_track $gate $own_track
    via s $gate $own_track

    # network capacitor, gate on VGND through a contact below it; its
    # outer column is shared with the precharge, whose first finger is too
    # close for the capacitor's full height there, so that column takes
    # contacts in the precharge's row alone. Below them the diffusion ends
    # 0.075 um past the column, and the gate keeps 0.25 um from that end, so
    # the inner column's contacts move toward the axis to clear the gate.
    set cap_w [dict get $devices MCAPPINL w]
    set cap_l [dict get $devices MCAPPINL l]
    lassign $cap c1 c2
    set cap_low [expr {$p_top - $cap_w}]
    lassign [cap_gate $devices] inner outer
    set c1_in [expr {$c1 - $cap_nudge / 0.23}]
    if {$inner < $c1_in + 0.609 - 1e-6 || $outer > $c2 - 0.609 + 1e-6} {
        error "paint: a capacitor of L $cap_l um does not fit columns $c1 to $c2"
    }
    rect pdiffusion [expr {$c1_in - 0.63}] [expr {$c2 + 0.326}] $cap_low $p_top
    rect scpmoshvt $inner $outer $cap_low $p_top
    rect poly $inner $outer [expr {$cap_low - $poly_over}] [expr {$p_top + $poly_over}]
    rect poly $cap_pad $cap_pad $gate_low [expr {$cap_low - $poly_over}] 0.135
    pad VGND $cap_pad $gate_track
    drop VGND $cap_pad $gate_track
    contacts p $c1_in {7 8 9 10}
    rect locali $c1_in $c1_in [expr {[route::y 7] - 0.165}] [expr {[route::y 10] + 0.165}] 0.085
    strip in $c1 7 10

    # network precharge, fingers short enough for a contact on track 7
    set pre_w [dict get $devices MPREINL w]
    set pre_low [expr {$p_top - $pre_w}]
    set pre_l [dict get $devices MPREINL l]
    if {$pre_low < $clock_high + 0.235 - 1e-9} {
        error "paint: precharge fingers of $pre_w um reach the clock bar"
    }
    diff p [lindex $precharge 0] [lindex $precharge end] $pre_low $p_top
    foreach a [lrange $precharge 0 end-1] b [lrange $precharge 1 end] {
        finger p [expr {($a + $b) / 2.0}] $pre_l $pre_low $p_top $clock_low [expr {$p_top + $poly_over}]
    }
    foreach p $precharge net {in VPWR in VPWR} {
        contacts p $p {9 10}
        if {$net eq "in"} {
            strip in $p 9 10
        } else {
            rect locali $p $p [expr {[route::y 9] - 0.165}] [flint12t::get height_um] 0.085
            wire VPWR li $p 9 $p 10
        }
    }
    # network nodes of the p half join the strip on li: the capacitor's inner
    # column through the spine beside the bridge, the precharge's columns
    # down to the strip's last drain
    lassign $precharge q1 q2 q3
    wire in li $bridge 2 $bridge 8
    wire in li $c1 8 $bridge 8
    wire in li $q1 $left_track $q1 8
    wire in li $q1 $left_track $q3 $left_track
    set drain [lindex $columns [lindex [lsearch -all $nets in] end]]
    if {$q3 != $drain - 1} {
        error "paint: the precharge's last network column $q3 is not beside the strip's last drain $drain"
    }
    wire in li $q3 3 $q3 8
    fill $q3 $drain 3

    # load and sense precharge, then the sense inverter's p side
    lassign $load l1 l2 l3
    set load_w [dict get $devices MLOADL w]
    set load_low [expr {$p_top - $load_w}]
    diff p $l1 $out $load_low $p_top
    set pres_l [dict get $devices MPRESL l]
    set load_l [dict get $devices MLOADL l]
    set pres [expr {($l1 + $l2) / 2.0}]
    set ld [expr {($l2 + $l3) / 2.0}]
    finger p $pres $pres_l $load_low $p_top $clock_low [expr {$p_top + $poly_over}]
    finger p $ld $load_l $load_low $p_top $clock_low [expr {$p_top + $poly_over}]
    rect poly [expr {([lindex $precharge 0] + [lindex $precharge 1]) / 2.0 - $pre_l / 2 / 0.23}] [expr {$pres + $pres_l / 2 / 0.23}] $clock_low $clock_high
    pad other_s $load_pad $right_track
    foreach p [list $l1 $l2 $l3 $out] net {VPWR s VPWR b} {
        contacts p $p {9 10}
        switch $net {
            VPWR {
                rect locali $p $p [expr {[route::y 9] - 0.165}] [flint12t::get height_um] 0.085
                wire VPWR li $p 9 $p 10
            }
            s {
                strip s $p $own_track 10
                via s $p $own_track
            }
            b {
                strip b $p 9 10
            }
        }
    }
    wire other_s li $load_pad $other_track $load_pad $right_track
    via other_s $load_pad $other_track

    # clock riser from the footer's bar to the sense precharge's gate
    set riser [expr {([lindex $footer 0] + [lindex $footer 1]) / 2.0 - $foot_l / 2 / 0.23}]
    rect poly $riser [expr {$pres + $pres_l / 2 / 0.23}] $pad_high $clock_high

    # buses of this side
    wire in m1 $bridge $net_track [lindex $columns [lindex [lsearch -all $nets in] end]] $net_track
}

# Paint a threshold cell: the sense tile, mirror-symmetric about its axis
# column, with the clock buffer left of it and the latch and driver right of it
# A place in the tile is given as p, in half-site columns from the axis, and
# tl::half draws the left side (inl, sl, sb) and the right (inr, sr, rb) from
# one description.
proc paint::threshold {cell} {
    set devices {}
    foreach device [devices::of $cell] {
        set name [regsub {_[0-9]+$} [dict get $device name] ""]
        if {![dict exists $devices $name]} {
            dict set devices $name $device
        }
    }
    foreach name {MPAIRL MFOOT MPREINL} {
        if {[dict get $devices $name nf] % 2 && $name ne "MPREINL"} {
            error "paint: $name has an odd finger count, and the tile splits it about the axis"
        }
    }
    # two leg rows a diffusion space apart, the lower one holding a contact
    # on track 1 and the upper one on track 3 and clear of the gate
    # contacts on track 5
    set leg_w [dict get $devices MREF w]
    set top [expr {$tl::n_low + 2 * $leg_w + 0.27}]
    if {$tl::n_low + $leg_w < [route::y 1] + 0.125 - 1e-9 || $top > [route::y 5] - 0.275 + 1e-9} {
        error "paint: [dict get $cell file]:[dict get $cell line]: legs of $leg_w um do not fit the leg strip's two rows, whose fingers are 0.39 to 0.54 um"
    }
    set tl::bottom_row [list $tl::n_low [expr {$tl::n_low + $leg_w}]]
    set tl::top_row [list [expr {$top - $leg_w}] $top]
    set plan [tl::strip_plan $cell $devices]
    set pins [lmap port [devices::ports $cell] {
        if {[lindex $port 2] ni {signal clock}} continue
        lindex $port 0
    }]

    # column plan: clock buffer, sense tile, latch and driver
    set left_zone 16
    set right_zone 18
    set tl::axis [expr {$left_zone + $tl::half}]
    set columns [expr {$tl::axis + $tl::half + $right_zone}]
    set width [route::x $columns]
    route::reset $columns
    puts "paint: axis at column $tl::axis, $columns columns"

    # bridge on the axis, gate tied to VPWR up the axis
    set tl::side 1
    set bw [dict get $devices MBRIDGE w]
    set bl [dict get $devices MBRIDGE l]
    paint::rect ndiffusion [expr {[tl::x -5] - 0.145}] $tl::n_low [expr {[tl::x 5] + 0.145}] [expr {$tl::n_low + $bw}]
    tl::finger n 0 $bl $tl::n_low [expr {$tl::n_low + $bw}] [expr {$tl::n_low - $tl::poly_over}] [expr {$tl::n_low + $bw + $tl::poly_over}]
    tl::rect poly 0 0 [expr {$tl::n_low + $bw}] [expr {[route::y 3] - 0.165}] 0.135
    tl::pad VPWR 0 3
    tl::drop VPWR 0 3

    # both sides of the tile
    foreach side {-1 1} {
        set tl::side $side
        tl::half $cell $devices $plan
    }

    # buses across the axis
    set tl::side 1
    tl::wire tail m1 -38 $tl::tail_track 38 $tl::tail_track
    tl::wire clkd m1 -40 $tl::clock_track 40 $tl::clock_track
    tl::wire sl m1 -41 $tl::left_track 39 $tl::left_track
    tl::wire sr m1 -39 $tl::right_track 41 $tl::right_track

    # sb and rb join their n and p drains on li beside the tile; sb crosses
    # to the latch on track 4 and rb has a stub on track 9, its mirror image
    # about the sl and sr tracks
    foreach side {-1 1} {
        set tl::side $side
        tl::wire b li 42 1 43 1
        tl::wire b li 43 1 43 9
        tl::wire b li 42 9 43 9
    }
    foreach side {-1 1} {
        set tl::side $side
        tl::fill 42 43 1
        tl::fill 42 43 9
    }
    set tl::side -1
    tl::via sb 43 $tl::set_track
    tl::wire sb m1 43 $tl::set_track -45 $tl::set_track
    set tl::side 1
    tl::via rb 43 9
    tl::wire rb m1 43 9 -43 9

    # clock feed into the tile on track 3
    set tl::side -1
    tl::wire clkd m1 40 $tl::clock_track 45 $tl::clock_track
    tl::via clkd 45 $tl::clock_track

    # keep the router out of the tile
    for {set c [tl::col 41]} {$c <= $tl::axis + 41} {incr c} {
        for {set j 1} {$j < 11} {incr j} {
            foreach layer {li m1} {
                if {![info exists route::owner($layer,$c,$j)]} {
                    set route::owner($layer,$c,$j) #tile
                }
            }
        }
    }

    # clock buffer left of the tile, latch and driver right of it
    set bars {}
    set terminals {}
    set tl::side -1
    set ck1_first [tl::col 45]
    set ck1_seq [paint::stage_sequence VGND clkd clkn [dict get $devices MNCK1 l] [dict get $devices MNCK1 nf] 1]
    set ck1_start [expr {$ck1_first - [paint::span $ck1_seq]}]
    foreach {name c0 n_seq p_seq} [list \
        ck0 2 [list clkn [list CLK [dict get $devices MNCK0 l]] VGND] [list clkn [list CLK [dict get $devices MPCK0 l]] VPWR] \
        ck1 $ck1_start [lreverse $ck1_seq] \
            [lreverse [paint::stage_sequence VPWR clkd clkn [dict get $devices MPCK1 l] [dict get $devices MPCK1 nf] 1]]] {
        set n_dev [expr {$name eq "ck0" ? "MNCK0" : "MNCK1"}]
        set p_dev [expr {$name eq "ck0" ? "MPCK0" : "MPCK1"}]
        set tile [paint::complement $c0 [dict get $devices $n_dev w] [dict get $devices $p_dev w] $n_seq $p_seq $pins bars]
        lappend terminals {*}[dict get $tile terminals]
    }
    set latch [expr {$tl::axis + 45}]
    set nor_l [dict get $devices MLNLQA l]
    foreach {c0 n_seq p_seq} [list \
        $latch [list VGND [list lqb $nor_l] lq [list rb $nor_l] VGND] [list lq [list lqb $nor_l] plq [list rb $nor_l] VPWR] \
        [expr {$latch + 4}] [list VGND [list sb $nor_l] lqb [list lq $nor_l] VGND] [list VPWR [list sb $nor_l] plqb [list lq $nor_l] lqb]] {
        set tile [paint::complement $c0 [dict get $devices MLNLQA w] [dict get $devices MLPLQA w] $n_seq $p_seq $pins bars]
        lappend terminals {*}[dict get $tile terminals]
    }
    set driver [expr {$latch + 11}]
    if {$driver + 4 != $columns} {
        error "paint: the driver ends at column [expr {$driver + 2}] in a cell of $columns columns"
    }
    set tile [paint::complement $driver [dict get $devices MNO w] [dict get $devices MPO w] \
        [paint::stage_sequence VGND Q lqb [dict get $devices MNO l] [dict get $devices MNO nf]] \
        [paint::stage_sequence VPWR Q lqb [dict get $devices MPO l] [dict get $devices MPO nf]] $pins bars]
    lappend terminals {*}[dict get $tile terminals]
    paint::check_bars $bars

    # the tile's ends as terminals of the zone nets
    set tl::side 1
    lappend terminals [list sb [list [list m1 [tl::col 45] $tl::set_track]]]
    lappend terminals [list rb [list [list li [tl::col 43] 5]]]
    set nets {}
    foreach terminal $terminals {
        lassign $terminal net nodes
        dict lappend nets $net $nodes
    }

    # pins: the input pads in the tile, the clock's gate contact and a node beside the driver
    set pin_index {}
    set pin_class {}
    dict for {name entry} [paint::port_table $cell] {
        dict set pin_index $name [lindex $entry 0]
        dict set pin_class $name [lindex $entry 1]
    }
    set pin_nodes {}
    set tl::side -1
    foreach run [tl::strip_pads $plan left [dict get $devices MREF l]] {
        lassign $run gate p
        dict set pin_nodes $gate [list [tl::col $p] $tl::gate_track]
    }
    foreach pin {CLK Q} {
        set node ""
        foreach nodes [dict get $nets $pin] {
            lassign [lindex $nodes 0] layer c j
            if {[llength $nodes] == 1 && $c % 2} {
                set node [list $c $j]
                break
            }
        }
        if {$node eq ""} {
            set node [paint::pin_node $pin [dict get $nets $pin]]
            dict lappend nets $pin [list [list li {*}$node]]
        }
        dict set pin_nodes $pin $node
    }
    dict for {pin node} $pin_nodes {
        lassign $node c j
        foreach dj {-1 0 1} {
            if {![info exists route::owner(m1,$c,[expr {$j + $dj}])]} {
                route::claim $pin m1 $c [expr {$j + $dj}] 0
            }
        }
    }

    # route the zones
    set order [list clkd clkn CLK sb rb lq lqb Q]
    set zone {}
    foreach net $order {
        if {[dict exists $nets $net] && [llength [dict get $nets $net]] >= 2} {
            dict set zone $net [dict get $nets $net]
        }
    }
    set pass [route::negotiate $zone 30]
    puts "paint: routed [dict size $zone] zone nets in $pass passes"
    route::paint

    # labels
    set tl::side -1
    foreach {net p j} {inl 5 2 sl 8 1 sb 42 1 tail 20 1 clkd 37 4} {
        paint::label_node $net [tl::col $p] $j
    }
    set tl::side 1
    foreach {net p j} {inr 5 2 sr 8 1 rb 42 1} {
        paint::label_node $net [tl::col $p] $j
    }
    foreach net {clkn lq lqb} {
        lassign [lindex [dict get $nets $net] 0 0] layer c j
        paint::label_node $net $c $j
    }
    dict for {pin node} $pin_nodes {
        lassign $node c j
        paint::pin $pin locali [route::x $c] [route::y $j] [dict get $pin_index $pin] [dict get $pin_class $pin] [expr {$pin eq "CLK" ? "clock" : "signal"}]
    }

    paint::row $width
    paint::supplies $pin_index
    set mid [flint12t::get midline_um]
    set height [flint12t::get height_um]
    paint::properties $width [list NSDM 0 $mid PSDM $mid $height HVTP $mid $height]
}

# Label an inner net on an li node
proc paint::label_node {net c j} {
    box values [i [route::x $c]] [i [route::y $j]] [i [route::x $c]] [i [route::y $j]]
    label $net FreeSans 0.1um 0 0 0 c locali
}
