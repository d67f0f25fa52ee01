# flint12t threshold cell width estimate

namespace eval estimate {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # painter's grid and edges
    variable column_um 0.23
    variable edge_columns 2

    # kit rules, um, each with its rule
    # licon.1: a contact is 0.17 square
    variable contact_um 0.17
    # licon.11: a diffusion contact keeps 0.055 from the gate
    variable contact_gate_um 0.055
    # licon.5c: diffusion runs 0.06 past a contact in one direction
    variable contact_end_um 0.06
    # diff/tap.3: two diffusions keep 0.27 apart
    variable diff_space_um 0.27
    # licon.14: a poly contact keeps 0.19 from n diffusion
    variable pad_n_um 0.19
    # licon.9 + psdm.5a: a poly contact keeps 0.235 from p diffusion
    variable pad_p_um 0.235

    # vertical plan, um
    # n_low and p_high are the first painter's diffusion edges, which keep
    # the first contact on track 1 and clear the flipped row across the rail.
    variable n_low_um 0.35
    # diff/tap.9: n diffusion keeps 0.34 from the n-well at 2.04
    variable n_high_um 1.70
    # diff/tap.8: the n-well encloses p diffusion by 0.18
    variable p_low_um 2.22
    variable p_high_um 3.73

    # route gate contacts on track 5 or 6, between the halves
    variable gate_tracks {1.87 2.21}

    # leg device names
    variable leg_pattern {^(ML[A-E]|MREF|MDUM)$}

    # placement order of each half
    variable n_order {MNCK0 MNCK1 MFOOT legs_left MCAPNINL MSNSB MPAIRL MBRIDGE MPAIRR MSNRB MCAPNINR legs_right
        nor_LQ nor_LQB MNO}
    variable p_order {MNCK0 MPCK0 MNCK1 MPCK1 MSNSB MSPSB MPRESL MLOADL MCAPPINL MPREINL MPREINR MCAPPINR MLOADR
        MPRESR MSNRB MSPRB nor_LQ nor_LQB MNO MPO}
}
if {[info procs ::sizing::sizes] eq ""} {
    source [file join $estimate::root benches sizing.tcl]
}

# Stop the estimate with a message
proc estimate::fail {text} {
    return -code error -errorcode {FLINT ESTIMATE} "estimate: $text"
}

# Return the finger heights that the kit's rules allow, um
proc estimate::limits {} {
    variable contact_um
    variable contact_end_um
    variable diff_space_um
    variable column_um
    variable pad_n_um
    variable pad_p_um
    variable n_low_um
    variable n_high_um
    variable p_low_um
    variable p_high_um
    variable gate_tracks
    set half_c [expr {$contact_um / 2}]

    # fit one row under or over a contact track
    set n_top 0.0
    set p_bottom $p_high_um
    foreach y $gate_tracks {
        set n_top [expr {max($n_top, min($n_high_um, $y - $half_c - $pad_n_um))}]
        set p_bottom [expr {min($p_bottom, max($p_low_um, $y + $half_c + $pad_p_um))}]
    }
    set n_row [expr {$n_top - $n_low_um}]

    # split the row in two, a diffusion space apart
    set n_stacked [expr {($n_row - $diff_space_um) / 2}]
    set end [expr {$half_c + $contact_end_um}]
    return [dict create \
        n_row_um [format %.3f $n_row] \
        n_stacked_um [format %.3f $n_stacked] \
        p_row_um [format %.3f [expr {$p_high_um - $p_bottom}]] \
        end_um [format %.3f $end] \
        gap_columns [expr {int(ceil((2 * $end + $diff_space_um) / $column_um - 1e-6))}]]
}

# Return the columns from one contact column to the next across a gate of length l
proc estimate::pitch {l} {
    variable contact_um
    variable contact_gate_um
    variable column_um
    return [expr {int(ceil(($l + $contact_um + 2 * $contact_gate_um) / $column_um - 1e-6))}]
}

# Refuse a device that is not a well-formed finger group
proc estimate::check {devices} {
    set names {}
    foreach device $devices {
        if {[catch {dict size $device}] || ![dict exists $device name]} {
            fail "device '$device' has no name"
        }
        set name [dict get $device name]
        foreach key {type d g s w l nf} {
            if {![dict exists $device $key]} {
                fail "device $name has no $key"
            }
        }
        if {[dict get $device type] ni {n p}} {
            fail "device $name has type '[dict get $device type]', not n or p"
        }
        foreach key {w l} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                fail "device $name has $key '$value', not a positive number"
            }
        }
        set nf [dict get $device nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            fail "device $name has nf '$nf', not a positive whole number"
        }
        if {$name in $names} {
            fail "device $name appears twice"
        }
        lappend names $name
    }
}

# Refuse a finger too tall for its half, or a tile whose n and p fingers
# leave no gate contact track between them
proc estimate::check_heights {devices tiles limits} {
    variable n_low_um
    variable n_high_um
    variable p_low_um
    variable p_high_um
    variable pad_n_um
    variable pad_p_um
    variable contact_um
    variable gate_tracks
    foreach device $devices {
        set half [dict get $device type]
        set w [dict get $device w]
        if {$w > [dict get $limits ${half}_row_um] + 1e-9} {
            fail "[dict get $device name] finger of $w um is taller than the $half half's row of [dict get $limits ${half}_row_um] um"
        }
    }

    # check each tile's contact track
    set half_c [expr {$contact_um / 2}]
    dict for {key tile} $tiles {
        foreach line [dict get $tile n lines] partner [dict get $tile p lines] {
            set wn [lindex $line 1 0 1]
            set wp [lindex $partner 1 0 1]
            set fits 0
            foreach y $gate_tracks {
                set n_top [expr {min($n_high_um, $y - $half_c - $pad_n_um)}]
                set p_bottom [expr {max($p_low_um, $y + $half_c + $pad_p_um)}]
                if {$n_low_um + $wn <= $n_top + 1e-9 && $p_high_um - $wp >= $p_bottom - 1e-9} {
                    set fits 1
                }
            }
            if {!$fits} {
                fail "tile $key: n finger of $wn um and p finger of $wp um leave no gate contact track between them"
            }
        }
    }
}

# Return one line of an island: its gate length and a finger a diffusion row
proc estimate::line {l fingers} {
    return [list $l $fingers]
}

# Return a device as an island of its own: source and drain alternating
proc estimate::plain {device} {
    dict with device {
        set nets [list $s]
        set lines {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend lines [line $l [list [list $name $w]]]
            lappend nets [expr {$k % 2 ? $s : $d}]
        }
    }
    set island [dict create label [dict get $device name] rows 1 nets $nets lines $lines tile "" flip 1]

    # allow an even count to start on its drain
    dict with device {
        if {$nf % 2 == 0 && $d ne $s} {
            dict set island other [lmap net $nets {expr {$net eq $s ? $d : $s}}]
        }
    }
    return $island
}

# Return the tiles of a device list: inverter stages with n and p fingers on
# shared poly, and the NOR latch's halves, each as {n island p island}
proc estimate::tiles {devices used_name} {
    upvar $used_name used
    set tiles [dict create]

    # find inverter stages
    foreach n $devices {
        if {[dict get $n type] ne "n" || [dict get $n s] ne "VGND" || [dict get $n name] in $used} {
            continue
        }
        foreach p $devices {
            if {[dict get $p type] ne "p" || [dict get $p s] ne "VPWR" || [dict get $p name] in $used
                || [dict get $p g] ne [dict get $n g] || [dict get $p d] ne [dict get $n d]
                || [dict get $p nf] != [dict get $n nf]} {
                continue
            }
            set islands {}
            foreach device [list $n $p] {
                set island [plain $device]
                dict set island label "[dict get $n name]+[dict get $p name]"
                dict set island tile [dict get $n name]
                lappend islands [dict get $device type] $island
            }
            dict set tiles [dict get $n name] [pair_up $islands]
            lappend used [dict get $n name] [dict get $p name]
            break
        }
    }

    # find NOR latch halves
    set named [dict create]
    foreach device $devices {
        dict set named [dict get $device name] $device
    }
    foreach device $devices {
        if {![regexp {^MLN(\w+)A$} [dict get $device name] -> out]} {
            continue
        }
        set parts [list MLN${out}A MLN${out}B MLP${out}A MLP${out}B]
        set whole 1
        foreach part $parts {
            if {![dict exists $named $part] || [dict get $named $part nf] != 1 || $part in $used} {
                set whole 0
            }
        }
        if {!$whole} {
            continue
        }
        lassign [lmap part $parts {dict get $named $part}] na nb pa pb
        set key nor_$out
        set label [join $parts +]
        set islands [list \
            n [dict create label $label rows 1 tile $key flip 1 \
                nets [list [dict get $na d] [dict get $na s] [dict get $nb d]] \
                lines [list [line [dict get $na l] [list [list MLN${out}A [dict get $na w]]]] \
                            [line [dict get $nb l] [list [list MLN${out}B [dict get $nb w]]]]]] \
            p [dict create label $label rows 1 tile $key flip 1 \
                nets [list [dict get $pa s] [dict get $pa d] [dict get $pb d]] \
                lines [list [line [dict get $pa l] [list [list MLP${out}A [dict get $pa w]]]] \
                            [line [dict get $pb l] [list [list MLP${out}B [dict get $pb w]]]]]]]
        dict set tiles $key [pair_up $islands]
        lappend used {*}$parts
    }
    return $tiles
}

# Give a tile's two islands each other's nets and gate lengths, so that a
# merge is judged on both halves and both take the wider pitch
proc estimate::pair_up {islands} {
    set n [dict get $islands n]
    set p [dict get $islands p]
    dict set n partner [dict get $p nets]
    dict set p partner [dict get $n nets]
    if {[dict exists $n other] != [dict exists $p other]} {
        dict unset n other
        dict unset p other
    } elseif {[dict exists $n other]} {
        dict set n other_partner [dict get $p other]
        dict set p other_partner [dict get $n other]
    }
    set lengths [lmap a [dict get $n lines] b [dict get $p lines] {expr {max([lindex $a 0], [lindex $b 0])}}]
    dict set n pitch_l $lengths
    dict set p pitch_l $lengths
    return [dict create n $n p $p]
}

# Return the leg strip as two islands, left and right of the sense core
# Fingers of one device pair up on one poly line across two stacked
# diffusion rows when they fit, and lines pair up on a shared drain, tail
# between the pairs. A device with an odd finger count leaves a line with
# one finger, which goes to a strip end so that the other row just stops.
proc estimate::legs {devices limits} {
    variable leg_pattern
    set legs [lmap device $devices {
        if {![regexp $leg_pattern [dict get $device name]]} continue
        set device
    }]
    if {[llength $legs] == 0} {
        return {}
    }
    set stacked 1
    foreach device $legs {
        if {[dict get $device w] > [dict get $limits n_stacked_um] + 1e-9} {
            set stacked 0
        }
    }
    set rows [expr {$stacked ? 2 : 1}]

    # gather lines by drain net
    set full [dict create]
    set single [dict create]
    set source ""
    foreach device $legs {
        dict with device {
            if {$source ne "" && $s ne $source} {
                fail "leg $name has source $s, and the strip shares $source"
            }
            set source $s
            for {set k 0} {$k < $nf} {incr k $rows} {
                set fingers [list [list $name $w]]
                if {$k + 1 < $nf && $stacked} {
                    lappend fingers [list $name $w]
                }
                if {[llength $fingers] == $rows} {
                    dict lappend full $d [line $l $fingers]
                } else {
                    dict lappend single $d [line $l [concat $fingers {{}}]]
                }
            }
        }
    }

    # pair lines on a shared drain
    set pairs [dict create]
    dict for {drain lines} $full {
        foreach {a b} $lines {
            if {$b eq ""} {
                dict lappend single $drain $a
            } else {
                dict lappend pairs $drain [list $a $b]
            }
        }
    }
    set order {}
    set drains [dict keys $pairs]
    for {set k 0} {[llength $order] < [tcl::mathop::+ 0 {*}[lmap drain $drains {llength [dict get $pairs $drain]}]]} {incr k} {
        foreach drain $drains {
            if {$k < [llength [dict get $pairs $drain]]} {
                lappend order [list $drain [lindex [dict get $pairs $drain] $k]]
            }
        }
    }
    set ends {}
    dict for {drain lines} $single {
        foreach one $lines {
            lappend ends [list $drain $one]
        }
    }
    if {[llength $ends] > 4} {
        fail "the leg strip has [llength $ends] lines with no partner, and its two halves have four ends"
    }

    # split the pairs into halves
    # Put lone lines at the inner ends first and at the footer's end last,
    # so that the strip can share tail with the footer.
    set half [expr {[llength $order] / 2}]
    set parts [list [lrange $order 0 $half-1] [lrange $order $half end]]
    set inner [list {} {}]
    set outer [list {} {}]
    foreach one $ends side {0 1 1 0} place {inner inner outer outer} {
        if {$one ne ""} {
            lset $place $side $one
        }
    }
    set islands {}
    foreach side {0 1} label {legs_left legs_right} {
        set nets {}
        set lines {}
        set first [expr {$side ? [lindex $inner 1] : [lindex $outer 0]}]
        set last [expr {$side ? [lindex $outer 1] : [lindex $inner 0]}]
        if {$first ne ""} {
            lassign $first drain one
            lappend nets $drain
            lappend lines $one
        }
        foreach slot [lindex $parts $side] {
            lassign $slot drain pair
            lappend nets $source
            lappend lines [lindex $pair 0]
            lappend nets $drain
            lappend lines [lindex $pair 1]
        }
        if {[llength $lines] > 0 || $last ne ""} {
            lappend nets $source
        }
        if {$last ne ""} {
            lassign $last drain one
            lappend lines $one
            lappend nets $drain
        }
        if {[llength $lines] > 0} {
            lappend islands $label [dict create label $label rows $rows nets $nets lines $lines tile "" flip 0]
        }
    }
    return $islands
}

# Return the ordered islands of both halves
proc estimate::plan {devices limits} {
    variable n_order
    variable p_order
    variable leg_pattern
    set used {}
    set tiles [tiles $devices used]
    check_heights $devices $tiles $limits

    # collect units by name
    set units [dict create]
    dict for {key tile} $tiles {
        dict set units $key $tile
    }
    set legs [legs $devices $limits]
    dict for {key island} $legs {
        dict set units $key [dict create n $island]
    }
    foreach device $devices {
        set name [dict get $device name]
        if {$name in $used || [regexp $leg_pattern $name]} {
            continue
        }
        dict set units $name [dict create [dict get $device type] [plain $device]]
    }

    # order each half
    set result {}
    foreach half {n p} order [list $n_order $p_order] {
        set islands {}
        set placed {}
        foreach key [concat $order [dict keys $units]] {
            if {$key in $placed || ![dict exists $units $key $half]} {
                continue
            }
            lappend placed $key
            lappend islands [dict get $units $key $half]
        }
        lappend result $half $islands
    }
    return $result
}

# Return an island's column nets and lines in one orientation: reversed
# when bit 0 of choice is set, started on the drain when bit 1 is
proc estimate::oriented {island choice} {
    set flip [expr {$choice & 1}]
    set nets [dict get $island nets]
    set lines [dict get $island lines]
    set partner [expr {[dict exists $island partner] ? [dict get $island partner] : {}}]
    if {$choice & 2} {
        set nets [dict get $island other]
        if {[dict exists $island other_partner]} {
            set partner [dict get $island other_partner]
        }
    }
    set lengths [expr {[dict exists $island pitch_l] ? [dict get $island pitch_l] : [lmap one $lines {lindex $one 0}]}]
    if {$flip} {
        return [list [lreverse $nets] [lreverse $lines] [lreverse $partner] [lreverse $lengths]]
    }
    return [list $nets $lines $partner $lengths]
}

# Return whether two oriented islands share the column between them
proc estimate::shares {a flip_a b flip_b} {
    if {[dict get $a rows] != [dict get $b rows]} {
        return 0
    }
    lassign [oriented $a $flip_a] nets_a - partner_a
    lassign [oriented $b $flip_b] nets_b - partner_b
    if {[lindex $nets_a end] ne [lindex $nets_b 0]} {
        return 0
    }
    if {[dict get $a tile] ne "" && [dict get $b tile] ne ""} {
        return [expr {[lindex $partner_a end] eq [lindex $partner_b 0]}]
    }
    return 1
}

# Return the orientation of each island that leaves the fewest gaps, the
# tiles held to the given orientations
proc estimate::orient {islands fixed} {
    set count [llength $islands]
    if {$count == 0} {
        return {}
    }
    set choices [lmap island $islands {
        set tile [dict get $island tile]
        if {[dict exists $fixed $tile]} {
            list [dict get $fixed $tile]
        } elseif {![dict get $island flip]} {
            list 0
        } elseif {[dict exists $island other]} {
            list 0 1 2 3
        } else {
            list 0 1
        }
    }]

    # count gaps for each orientation
    set best [list [lmap flip [lindex $choices 0] {list $flip 0 {}}]]
    for {set i 1} {$i < $count} {incr i} {
        set row {}
        foreach flip [lindex $choices $i] {
            set chosen ""
            foreach entry [lindex $best end] {
                lassign $entry before gaps
                set cost [expr {$gaps + ![shares [lindex $islands $i-1] $before [lindex $islands $i] $flip]}]
                if {$chosen eq "" || $cost < [lindex $chosen 1]} {
                    set chosen [list $flip $cost $before]
                }
            }
            lappend row $chosen
        }
        lappend best $row
    }

    # walk back from the cheapest
    set entry [lindex [lsort -integer -index 1 [lindex $best end]] 0]
    set flips [list [lindex $entry 0]]
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set before [lindex $entry 2]
        set entry [lsearch -inline -index 0 [lindex $best $i-1] $before]
        set flips [linsert $flips 0 $before]
    }
    return $flips
}

# Place one half's islands on columns and return its columns, breakdown
# and chains of merged islands
proc estimate::place {islands flips limits} {
    variable edge_columns
    set gap [dict get $limits gap_columns]
    if {[llength $islands] == 0} {
        return [dict create columns 0 breakdown {} chains {}]
    }
    set c $edge_columns
    set breakdown [list edges [expr {2 * $edge_columns}]]
    set chains {}
    set chain {}
    set previous ""
    foreach island $islands flip $flips {
        lassign [oriented $island $flip] nets lines - lengths
        set start $c
        if {$previous ne "" && ![shares {*}$previous $island $flip]} {
            incr start $gap
            lappend chains $chain
            set chain {}
        }
        if {[llength $chain] == 0} {
            set chain [dict create rows [dict get $island rows] columns [list $start] nets [list [lindex $nets 0]] lines {}]
        }

        # step the contact columns
        set column $start
        foreach one $lines l $lengths net [lrange $nets 1 end] {
            incr column [pitch $l]
            dict lappend chain columns $column
            dict lappend chain nets $net
            dict lappend chain lines $one
        }
        lappend breakdown [dict get $island label] [expr {$column - $c}]
        set c $column
        set previous [list $island $flip]
    }
    lappend chains $chain
    return [dict create columns [expr {$c + $edge_columns}] breakdown $breakdown chains $chains]
}

# Add each finger's drain and source areas and perimeters of a chain to the
# junction table, um2 and um
# A diffusion column runs from one gate edge to the next, or 0.145 um past
# its contact at an end; where the fingers on either side differ in width
# each side keeps its own height, bottom-aligned, and the column's area and
# perimeter are split evenly between the fingers that touch it, as Magic's
# extraction does.
proc estimate::junctions {chain limits table_name} {
    variable column_um
    upvar $table_name table
    set end [dict get $limits end_um]
    set columns [dict get $chain columns]
    set nets [dict get $chain nets]
    set lines [dict get $chain lines]
    set count [llength $lines]

    for {set row 0} {$row < [dict get $chain rows]} {incr row} {
        set terminals {}
        for {set k 0} {$k <= $count} {incr k} {
            set x [expr {[lindex $columns $k] * $column_um}]
            set left [expr {$k > 0 ? [lindex $lines $k-1 1 $row] : ""}]
            set right [expr {$k < $count ? [lindex $lines $k 1 $row] : ""}]
            if {$left eq "" && $right eq ""} {
                lappend terminals {}
                continue
            }
            if {$left ne ""} {
                set gate [expr {([lindex $columns $k-1] + [lindex $columns $k]) * $column_um / 2}]
                set xl [expr {$x - $gate - [lindex $lines $k-1 0] / 2}]
                set wl [lindex $left 1]
            } else {
                set xl $end
                set wl [lindex $right 1]
            }
            if {$right ne ""} {
                set gate [expr {([lindex $columns $k] + [lindex $columns $k+1]) * $column_um / 2}]
                set xr [expr {$gate - [lindex $lines $k 0] / 2 - $x}]
                set wr [lindex $right 1]
            } else {
                set xr $end
                set wr $wl
            }
            set share [expr {($left ne "") + ($right ne "")}]
            set area [expr {($xl * $wl + $xr * $wr) / $share}]
            set perimeter [expr {(2 * ($xl + $xr) + 2 * max($wl, $wr)) / $share}]
            lappend terminals [list [lindex $nets $k] $area $perimeter]
        }

        # hand columns to fingers
        for {set k 0} {$k < $count} {incr k} {
            set finger [lindex $lines $k 1 $row]
            if {$finger eq ""} {
                continue
            }
            dict lappend table [lindex $finger 0] [list [lindex $terminals $k] [lindex $terminals $k+1]]
        }
    }
}

# Return each device's fingers as "ad=.. as=.. pd=.. ps=.." strings
proc estimate::terminals {devices table} {
    set result [dict create]
    foreach device $devices {
        set name [dict get $device name]
        set fingers [expr {[dict exists $table $name] ? [dict get $table $name] : {}}]
        if {[llength $fingers] != [dict get $device nf]} {
            fail "$name has [dict get $device nf] fingers and the folding drew [llength $fingers]"
        }
        set strings {}
        foreach finger $fingers {
            lassign $finger left right

            # give the drain its column
            if {[lindex $left 0] eq [dict get $device d]} {
                lassign [list $left $right] drain source
            } elseif {[lindex $right 0] eq [dict get $device d]} {
                lassign [list $right $left] drain source
            } else {
                fail "$name finger between [lindex $left 0] and [lindex $right 0] has no column on its drain [dict get $device d]"
            }
            lappend strings [format "ad=%.4g as=%.4g pd=%.4g ps=%.4g" \
                [lindex $drain 1] [lindex $source 1] [lindex $drain 2] [lindex $source 2]]
        }
        dict set result $name $strings
    }
    return $result
}

# Return the width estimate of a device list
proc estimate::of {devices} {
    variable column_um
    check $devices
    set limits [limits]
    set plan [plan $devices $limits]

    # orient the n half first
    set n_islands [dict get $plan n]
    set p_islands [dict get $plan p]
    set n_flips [orient $n_islands {}]
    set fixed {}
    foreach island $n_islands flip $n_flips {
        if {[dict get $island tile] ne ""} {
            dict set fixed [dict get $island tile] $flip
        }
    }
    set p_flips [orient $p_islands $fixed]

    set result [dict create]
    set table {}
    foreach half {n p} islands [list $n_islands $p_islands] flips [list $n_flips $p_flips] {
        set placed [place $islands $flips $limits]
        dict set result ${half}_columns [dict get $placed columns]
        dict set result ${half}_um [format %.2f [expr {[dict get $placed columns] * $column_um}]]
        dict set result breakdown $half [dict get $placed breakdown]
        foreach chain [dict get $placed chains] {
            junctions $chain $limits table
        }
    }
    set pitch [flint12t::get site_width_um]
    dict set result sites [expr {int(ceil(max([dict get $result n_um], [dict get $result p_um]) / $pitch - 1e-9))}]
    dict set result junctions [terminals $devices $table]
    dict set result limits $limits
    return $result
}

# Return the device list of a cell with study changes, which start from the
# product's sizes unless a from= change names the first study's
proc estimate::cell_devices {short changes {base product}} {
    variable root
    set library [spec::load [file join $root specs flint12t.cells]]
    set cell [spec::cell $library $short]
    if {[dict get $cell kind] ne "tl"} {
        fail "$short is not a threshold cell"
    }
    return [sizing::point_devices $cell $changes $base]
}

# Return the text of an estimate: sites, both halves and each half's columns
proc estimate::text {short changes result {base product}} {
    set base [lindex [sizing::sizes $changes $base] 5]
    set point [dict get {product "product sizes" first "first study sizes"} $base]
    set changes [lsearch -all -inline -not -glob $changes from=*]
    if {[llength $changes]} {
        append point ", [join $changes]"
    }
    lappend lines [format "%s (%s): %d sites, n half %.2f um, p half %.2f um" $short $point \
        [dict get $result sites] [dict get $result n_um] [dict get $result p_um]]
    foreach half {n p} {
        lappend lines "  $half half, [dict get $result ${half}_columns] columns of 0.23 um:"
        foreach {label columns} [dict get $result breakdown $half] {
            lappend lines [format "    %-32s %3d" $label $columns]
        }
    }
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[catch {
        if {[llength $argv] < 1} {
            estimate::fail "usage: tclsh benches/estimate.tcl CELL \[from=product|first\] \[KEY=W,L ...\]"
        }
        set short [lindex $argv 0]
        set changes [lrange $argv 1 end]
        puts "estimate: folding $short"
        set result [estimate::of [estimate::cell_devices $short $changes]]
        puts [estimate::text $short $changes $result]
    } message]} {
        puts stderr $message
        exit 1
    }
}
