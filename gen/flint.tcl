# flint12t layout painter

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here devices.tcl]
source [file join $here route.tcl]
source [file join $here threshold.tcl]

namespace eval paint {
    # vertical plan, um
    variable n_bottom   0.35
    variable p_top      3.73
    variable gate_band  1.87

    # kit rules used by the placement, um
    variable contact    0.17
    variable pitch      0.34
    variable diff_end   0.06
    variable li_end     0.08
    variable poly_over  0.13
    variable poly_pad   0.05
    variable poly_pad_y 0.08
    variable edge_keep  0.32
    variable pad_to_diff 0.235
    variable li_space   0.17
}

proc paint::i {um} {
    return [expr {round($um / [flint12t::get grid_um])}]
}

proc paint::rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# Place a pin label on a square centred at x, y
proc paint::pin {name layer x y index class use {shape ""}} {
    set half [expr {[flint12t::get li_rail_um] / 2}]
    box values [i [expr {$x - $half}]] [i [expr {$y - $half}]] [i [expr {$x + $half}]] [i [expr {$y + $half}]]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
}

# Return the centres of contacts along a span
proc paint::contacts {low high} {
    variable contact
    variable pitch
    variable diff_end
    set room [expr {$high - $low - 2 * $diff_end}]
    set count [expr {max(1, int(floor(($room + $pitch - $contact) / $pitch + 1e-6)))}]
    set span [expr {$contact + ($count - 1) * $pitch}]
    set first [expr {$low + ($high - $low - $span) / 2 + $contact / 2}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {round(($first + $k * $pitch) / 0.005) * 0.005}]
    }
    return $centres
}

# Draw the rails, wells and implants that every cell of the row has
proc paint::row {width} {
    set height [flint12t::get height_um]
    set mid [flint12t::get midline_um]
    set over [flint12t::get nwell_over_um]
    set rail [expr {[flint12t::get rail_width_um] / 2}]
    set li [expr {[flint12t::get li_rail_um] / 2}]

    # wells
    rect nwell -$over $mid [expr {$width + $over}] [expr {$height + $over}]
    rect pwell 0 0 $width $mid

    # rails on li1 and met1
    foreach y [list 0 $height] {
        rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        rect locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
        for {set x [flint12t::get pin_x0_um]} {$x < $width} {set x [expr {$x + [flint12t::get site_width_um]}]} {
            rect viali [expr {$x - $li}] [expr {$y - $li}] [expr {$x + $li}] [expr {$y + $li}]
        }
    }
}

# Set implants, given as {layer low high} bands across the cell, and the abutment box
proc paint::properties {width implants {class CORE} {rects {}}} {
    set height [flint12t::get height_um]
    set hints {}
    foreach {hint low high} $implants {
        dict lappend hints $hint 0 [i $low] [i $width] [i $high]
    }
    foreach {hint rect} $rects {
        dict lappend hints $hint {*}[lmap value $rect {i $value}]
    }
    dict for {hint values} $hints {
        property MASKHINTS_$hint {*}$values
    }
    property FIXED_BBOX [list 0 0 [i $width] [i $height]]
    property LEFclass $class
    property LEFsite [flint12t::get site]
    property LEFsymmetry "X Y"
}

# Label the supplies that the cell has as ports, the body pins on their
# wells or, where the cell has body contacts, on the contacts' li
proc paint::supplies {pin_index {body {}}} {
    set height [flint12t::get height_um]
    set mid [flint12t::get midline_um]
    set x [flint12t::get pin_x0_um]
    set places [list \
        VGND [list metal1 $x 0 ground abutment] \
        VPWR [list metal1 $x $height power abutment] \
        VNB  [list pwell $x [expr {$mid / 2}] ground ""] \
        VPB  [list nwell $x [expr {($mid + $height) / 2}] power ""]]
    dict for {name place} $body {
        dict set places $name [list locali {*}$place [lindex [dict get $places $name] 3] ""]
    }
    dict for {name place} $places {
        if {[dict exists $pin_index $name]} {
            lassign $place layer x y use shape
            pin $name $layer $x $y [dict get $pin_index $name] inout $use $shape
        }
    }
}

# Return each port's index and direction
proc paint::port_table {cell} {
    set table {}
    set index 0
    foreach port [devices::ports $cell] {
        dict set table [lindex $port 0] [list [incr index] [lindex $port 1]]
    }
    return $table
}

# Group the device list into inverter stages, each one driving the next
proc paint::stages {devices} {
    set order {}
    set pairs {}
    foreach device $devices {
        set gate [dict get $device g]
        if {$gate ni $order} {
            lappend order $gate
        }
        dict set pairs $gate [dict get $device type] $device
    }

    set result {}
    foreach gate $order {
        set pair [dict get $pairs $gate]
        if {![dict exists $pair n] || ![dict exists $pair p]} {
            error "paint: gate $gate has no complementary pair"
        }
        set n [dict get $pair n]
        set p [dict get $pair p]
        if {[dict get $n nf] != [dict get $p nf]} {
            error "paint: gate $gate has [dict get $n nf] n fingers and [dict get $p nf] p fingers"
        }
        if {[dict get $n s] ne "VGND" || [dict get $p s] ne "VPWR" || [dict get $n d] ne [dict get $p d]} {
            error "paint: gate $gate is not an inverter stage"
        }
        if {[llength $result] > 0 && [dict get [lindex $result end] out] ne $gate} {
            error "paint: gate $gate is not driven by the stage before it"
        }
        lappend result [dict create gate $gate out [dict get $n d] fingers [dict get $n nf] \
            wn [dict get $n w] wp [dict get $p w]]
    }
    return $result
}

# Give each stage its columns, sources outermost, with one empty column between stages
proc paint::place {stages} {
    set column 1
    set placed {}
    foreach stage $stages {
        set nets {}
        for {set finger 0} {$finger <= [dict get $stage fingers]} {incr finger} {
            lappend nets [expr {$finger % 2 ? [dict get $stage out] : "supply"}]
        }
        dict set stage first $column
        dict set stage nets $nets
        lappend placed $stage
        set column [expr {$column + [llength $nets] + 1}]
    }
    return $placed
}

# Paint a chain of inverter stages from its device list
proc paint::logic {cell} {
    variable n_bottom
    variable p_top
    variable gate_band
    variable contact
    variable diff_end
    variable li_end
    variable poly_over
    variable poly_pad
    variable poly_pad_y
    variable edge_keep
    variable pad_to_diff
    variable li_space

    set site [flint12t::get site_width_um]
    set height [flint12t::get height_um]
    set half_l [expr {[flint12t::get l_min_um] / 2}]
    set half_c [expr {$contact / 2}]
    set pad_x [expr {$half_c + $poly_pad}]
    set pad_y [expr {$half_c + $poly_pad_y}]
    set y $gate_band

    set stages [place [stages [devices::of $cell]]]
    set last [lindex $stages end]
    set width [expr {$site * ([dict get $last first] + [dict get $last fingers] + 1)}]
    set pin_index {}
    set pin_class {}
    dict for {name entry} [port_table $cell] {
        dict set pin_index $name [lindex $entry 0]
        dict set pin_class $name [lindex $entry 1]
    }

    set previous ""
    foreach stage $stages {
        set x0 [expr {$site * [dict get $stage first]}]
        set x1 [expr {$x0 + $site * [dict get $stage fingers]}]
        set n_top [expr {$n_bottom + [dict get $stage wn]}]
        set p_bottom [expr {$p_top - [dict get $stage wp]}]
        set n_contacts [contacts $n_bottom $n_top]
        set p_contacts [contacts $p_bottom $p_top]
        set n_li [list [expr {[lindex $n_contacts 0] - $half_c - $li_end}] [expr {[lindex $n_contacts end] + $half_c + $li_end}]]
        set p_li [list [expr {[lindex $p_contacts 0] - $half_c - $li_end}] [expr {[lindex $p_contacts end] + $half_c + $li_end}]]

        # keep the gate band clear of both strips and their li
        if {$y - $half_c - $pad_to_diff < $n_top || $y + $half_c + $pad_to_diff > $p_bottom
            || $y - $pad_y - $li_space < [lindex $n_li 1] || $y + $pad_y + $li_space > [lindex $p_li 0]} {
            error "paint: the gate band at $gate_band um is too close to the [dict get $stage wn] um n and [dict get $stage wp] um p fingers"
        }

        # diffusion strips and gates
        rect ndiffusion [expr {$x0 - $half_c - $diff_end}] $n_bottom [expr {$x1 + $half_c + $diff_end}] $n_top
        rect pdiffusion [expr {$x0 - $half_c - $diff_end}] $p_bottom [expr {$x1 + $half_c + $diff_end}] $p_top
        set fingers {}
        for {set finger 0} {$finger < [dict get $stage fingers]} {incr finger} {
            set x [expr {$x0 + $site * ($finger + 0.5)}]
            lappend fingers $x
            rect poly [expr {$x - $half_l}] [expr {$n_bottom - $poly_over}] [expr {$x + $half_l}] [expr {$p_top + $poly_over}]
            rect scnmos [expr {$x - $half_l}] $n_bottom [expr {$x + $half_l}] $n_top
            rect scpmoshvt [expr {$x - $half_l}] $p_bottom [expr {$x + $half_l}] $p_top
        }

        # diffusion contacts, sources tied to the rails and drains strapped on li
        set drains {}
        set x $x0
        foreach net [dict get $stage nets] {
            foreach cy $n_contacts {
                rect ndiffc [expr {$x - $half_c}] [expr {$cy - $half_c}] [expr {$x + $half_c}] [expr {$cy + $half_c}]
            }
            foreach cy $p_contacts {
                rect pdiffc [expr {$x - $half_c}] [expr {$cy - $half_c}] [expr {$x + $half_c}] [expr {$cy + $half_c}]
            }
            if {$net eq "supply"} {
                rect locali [expr {$x - $half_c}] 0 [expr {$x + $half_c}] [lindex $n_li 1]
                rect locali [expr {$x - $half_c}] [lindex $p_li 0] [expr {$x + $half_c}] $height
            } else {
                rect locali [expr {$x - $half_c}] [lindex $n_li 0] [expr {$x + $half_c}] [lindex $p_li 1]
                lappend drains $x
            }
            set x [expr {$x + $site}]
        }

        # gate contact, in the left margin for the input stage and on the
        # first source column for a stage that follows an empty column
        set gate [dict get $stage gate]
        if {$previous eq ""} {
            if {![dict exists $pin_index $gate]} {
                error "paint: the input stage's gate $gate is not a port"
            }
            set cx $edge_keep
            set pin_x [expr {$site / 2}]
            rect locali [expr {min($pin_x, $cx - $li_end) - $half_c}] [expr {$y - $half_c}] [expr {$cx + $half_c + $li_end}] [expr {$y + $half_c}]
            pin $gate locali $pin_x $y [dict get $pin_index $gate] [dict get $pin_class $gate] signal
        } else {
            set cx $x0
            rect locali [expr {$cx - $half_c}] [expr {$y - $pad_y}] [expr {$cx + $half_c}] [expr {$y + $pad_y}]
        }
        rect poly [expr {$cx - $pad_x}] [expr {$y - $pad_y}] [expr {[lindex $fingers end] + $half_l}] [expr {$y + $pad_y}]
        rect polycont [expr {$cx - $half_c}] [expr {$y - $half_c}] [expr {$cx + $half_c}] [expr {$y + $half_c}]

        # join the drains of the stage before to this gate
        if {$previous ne ""} {
            rect locali [expr {[lindex $previous 0] - $half_c}] [expr {$y - $half_c}] [expr {$cx + $half_c}] [expr {$y + $half_c}]
        }
        set previous $drains
    }

    # join the output drains and bring them to a pin beside the last one
    set out [dict get $last out]
    set pin_x [expr {[lindex $previous end] + $site / 2}]
    rect locali [expr {[lindex $previous 0] - $half_c}] [expr {$y - $half_c}] [expr {$pin_x + $half_c}] [expr {$y + $half_c}]
    pin $out locali $pin_x $y [dict get $pin_index $out] [dict get $pin_class $out] signal

    row $width
    supplies $pin_index
    set mid [flint12t::get midline_um]
    properties $width [list NSDM 0 $mid PSDM $mid $height HVTP $mid $height]
}

# Return the columns that a finger of gate length l takes from one
# contact column to the next
proc paint::pitch {l} {
    variable contact
    return [expr {int(ceil(($l + 2 * ($contact / 2 + 0.055)) / [route::x 1] - 1e-6))}]
}

# Return the columns of an island, {sd {gate l} sd {gate l} sd ...}
proc paint::span {sequence {stretch {}}} {
    set columns 0
    set index 0
    foreach {net finger} [lrange $sequence 0 end-1] {
        set step [pitch [lindex $finger 1]]
        if {[dict exists $stretch $index]} {
            set step [expr {max($step, [dict get $stretch $index])}]
        }
        incr columns $step
        incr index
    }
    return $columns
}

# Return the diffusion's lower and upper edge of an island
proc paint::band {type width} {
    variable n_bottom
    variable p_top
    if {$type eq "n"} {
        return [list $n_bottom [expr {$n_bottom + $width}]]
    }
    return [list [expr {$p_top - $width}] $p_top]
}

# Return the tracks of the contacts that fit a diffusion band
proc paint::contact_tracks {low high} {
    variable contact
    set tracks {}
    for {set j 1} {$j < [flint12t::get tracks] - 1} {incr j} {
        set y [route::y $j]
        if {$y - $contact / 2 >= $low + 0.04 - 1e-6 && $y + $contact / 2 <= $high - 0.04 + 1e-6} {
            lappend tracks $j
        }
    }
    return $tracks
}

# Return the tracks on which a poly contact keeps clear of both diffusions
proc paint::pad_tracks {below above} {
    variable contact
    variable pad_to_diff
    set tracks {}
    for {set j 1} {$j < [flint12t::get tracks] - 1} {incr j} {
        set y [route::y $j]
        if {$y - $contact / 2 - $pad_to_diff >= $below - 1e-6 && $y + $contact / 2 + $pad_to_diff <= $above + 1e-6} {
            lappend tracks $j
        }
    }
    return $tracks
}

# Paint an island of one diffusion type from column c0: its contacts, li
# strips and gates, claim its nodes, and return its layout as a dict
#   sequence  {sd {gate l} sd {gate l} sd ...}
#   lean      where a single finger's gate contact goes when two columns
#             are equally central: away (from the island's centre), left or right
proc paint::island {type width c0 sequence {lean away} {stretch {}}} {
    variable contact
    variable diff_end
    variable li_end
    variable poly_over
    set half_c [expr {$contact / 2}]
    lassign [band $type $width] low high
    set supply [expr {$type eq "n" ? "VGND" : "VPWR"}]
    set tracks [contact_tracks $low $high]
    if {[llength $tracks] == 0} {
        error "paint: a $width um $type diffusion holds no contact on a track"
    }

    # contact columns and gates
    set columns [list $c0]
    set gates {}
    set c $c0
    set index 0
    foreach {net finger} [lrange $sequence 0 end-1] {
        set step [pitch [lindex $finger 1]]
        if {[dict exists $stretch $index]} {
            set step [expr {max($step, [dict get $stretch $index])}]
        }
        lappend gates [list [lindex $finger 0] [lindex $finger 1] $c [expr {$c + $step}]]
        incr c $step
        lappend columns $c
        incr index
    }
    set c1 $c

    # diffusion
    set kind [expr {$type eq "n" ? "ndiffusion" : "pdiffusion"}]
    set device [expr {$type eq "n" ? "scnmos" : "scpmoshvt"}]
    set diffc [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    rect $kind [expr {[route::x $c0] - $half_c - $diff_end}] $low [expr {[route::x $c1] + $half_c + $diff_end}] $high

    # fingers across the diffusion, ending in a cap on the rail side
    set fingers {}
    foreach gate $gates {
        lassign $gate net l a b
        set gx [expr {([route::x $a] + [route::x $b]) / 2}]
        lappend fingers [list $net $l $a $b $gx]
        set half_l [expr {$l / 2}]
        if {$type eq "n"} {
            rect poly [expr {$gx - $half_l}] [expr {$low - $poly_over}] [expr {$gx + $half_l}] $high
        } else {
            rect poly [expr {$gx - $half_l}] $low [expr {$gx + $half_l}] [expr {$high + $poly_over}]
        }
        rect $device [expr {$gx - $half_l}] $low [expr {$gx + $half_l}] $high
    }

    # contacts and li strips; supply strips run to the rail
    set terminals {}
    set height [flint12t::get height_um]
    foreach net [lmap {net finger} $sequence {set net}] c $columns {
        set x [route::x $c]
        foreach j $tracks {
            rect $diffc [expr {$x - $half_c}] [expr {[route::y $j] - $half_c}] [expr {$x + $half_c}] [expr {[route::y $j] + $half_c}]
        }
        # each strip covers one node past its contacts towards the middle,
        # which gives the contacts their 0.08 um li surround and keeps the
        # strip on the router's grid; towards the rail it ends 0.08 um past
        # the contact, or runs into the rail for a supply
        set first [lindex $tracks 0]
        set last [lindex $tracks end]
        if {$type eq "n"} {
            set span [list [expr {$net eq $supply ? 1 : $first}] [expr {$last + 1}]]
            set bottom [expr {$net eq $supply ? 0 : [route::y $first] - $half_c - $li_end}]
            set top [expr {[route::y [lindex $span 1]] + $half_c}]
        } else {
            set span [list [expr {$first - 1}] [expr {$net eq $supply ? [flint12t::get tracks] - 2 : $last}]]
            set bottom [expr {[route::y [lindex $span 0]] - $half_c}]
            set top [expr {$net eq $supply ? $height : [route::y $last] + $half_c + $li_end}]
        }
        rect locali [expr {$x - $half_c}] $bottom [expr {$x + $half_c}] $top
        set nodes {}
        for {set j [lindex $span 0]} {$j <= [lindex $span 1]} {incr j} {
            route::claim $net li $c $j
            lappend nodes [list li $c $j]
        }
        if {$net ne $supply} {
            lappend terminals [list $net $nodes]
        }
    }

    return [dict create type $type low $low high $high c0 $c0 c1 $c1 \
        fingers $fingers terminals $terminals lean $lean]
}

# Group an island's fingers into runs of one gate net, each with its contact column
proc paint::gate_groups {island {pins {}}} {
    set groups {}
    set run {}
    foreach finger [dict get $island fingers] {
        if {[llength $run] > 0 && [lindex $run end 0] ne [lindex $finger 0]} {
            lappend groups $run
            set run {}
        }
        lappend run $finger
    }
    lappend groups $run

    set centre [expr {([dict get $island c0] + [dict get $island c1]) / 2.0}]
    set result {}
    foreach run $groups {
        set net [lindex $run 0 0]
        set a [lindex $run 0 2]
        set b [lindex $run end 3]
        set middle [expr {($a + $b) / 2.0}]

        # the column nearest the run's middle, odd for a pin, with ties
        # broken by the island's lean
        set best ""
        for {set c [expr {$a + 1}]} {$c < $b} {incr c} {
            if {$net in $pins && $c % 2 == 0} {
                continue
            }
            set distance [expr {abs($c - $middle)}]
            switch [dict get $island lean] {
                left  { set tie [expr {$c}] }
                right { set tie [expr {-$c}] }
                default { set tie [expr {-abs($c - $centre)}] }
            }
            set score [list $distance $tie]
            if {$best eq "" || [lindex $score 0] < [lindex $best 0] - 1e-9 ||
                (abs([lindex $score 0] - [lindex $best 0]) < 1e-9 && [lindex $score 1] < [lindex $best 1])} {
                set best [list $distance $tie $c]
            }
        }
        if {$best eq ""} {
            error "paint: gate $net has no column for its contact"
        }
        lappend result [list $net [lindex $best 2] $run]
    }
    return $result
}

# Paint a gate contact on a track: a poly bar over the run's fingers, the
# contact and its li pad, and claim the pad's node
proc paint::gate_contact {net c j run} {
    variable contact
    variable poly_pad
    variable poly_pad_y
    variable li_end
    set half_c [expr {$contact / 2}]
    set x [route::x $c]
    set y [route::y $j]
    set pad_x [expr {$half_c + $poly_pad}]
    set pad_y [expr {$half_c + $poly_pad_y}]
    set first [lindex $run 0]
    set last [lindex $run end]
    set left [expr {min($x - $pad_x, [lindex $first 4] - [lindex $first 1] / 2)}]
    set right [expr {max($x + $pad_x, [lindex $last 4] + [lindex $last 1] / 2)}]
    rect poly $left [expr {$y - $pad_y}] $right [expr {$y + $pad_y}]
    rect polycont [expr {$x - $half_c}] [expr {$y - $half_c}] [expr {$x + $half_c}] [expr {$y + $half_c}]
    rect locali [expr {$x - $half_c - $li_end}] [expr {$y - $half_c}] [expr {$x + $half_c + $li_end}] [expr {$y + $half_c}]
    route::claim $net li $c $j
    return [list $left $right]
}

# Refuse poly bars on one track closer than the poly spacing
proc paint::check_bars {bars} {
    set space 0.21
    foreach {track spans} $bars {
        set spans [lsort -real -index 0 $spans]
        for {set k 1} {$k < [llength $spans]} {incr k} {
            if {[lindex $spans $k 0] - [lindex $spans $k-1 1] < $space - 1e-6} {
                error "paint: two poly contacts on track $track are closer than $space um"
            }
        }
    }
}

# Give each gate of a one-sided island its contact: n gates above the
# diffusion, p gates below it
proc paint::single_gates {island pins bars_name} {
    upvar $bars_name bars
    set type [dict get $island type]
    if {$type eq "n"} {
        set tracks [pad_tracks [dict get $island high] [flint12t::get height_um]]
        set j [lindex $tracks 0]
    } else {
        set tracks [pad_tracks 0 [dict get $island low]]
        set j [lindex $tracks end]
    }
    set terminals {}
    foreach group [gate_groups $island $pins] {
        lassign $group net c run
        set y [route::y $j]
        foreach finger $run {
            set half_l [expr {[lindex $finger 1] / 2}]
            set gx [lindex $finger 4]
            if {$type eq "n"} {
                rect poly [expr {$gx - $half_l}] [dict get $island high] [expr {$gx + $half_l}] $y
            } else {
                rect poly [expr {$gx - $half_l}] $y [expr {$gx + $half_l}] [dict get $island low]
            }
        }
        dict lappend bars $j [gate_contact $net $c $j $run]
        lappend terminals [list $net [list [list li $c $j]]]
    }
    return $terminals
}

# Paint a complementary stage: n and p islands on the same columns, joined
# by their fingers, with each gate's contact between them
proc paint::complement {c0 n_width p_width n_sequence p_sequence pins bars_name {lean away}} {
    upvar $bars_name bars
    variable poly_over
    set n [island n $n_width $c0 $n_sequence $lean]
    set p [island p $p_width $c0 $p_sequence $lean]
    if {[dict get $n c1] != [dict get $p c1]} {
        error "paint: the n and p sides of a stage at column $c0 differ in length"
    }
    set tracks [pad_tracks [dict get $n high] [dict get $p low]]
    if {[llength $tracks] == 0} {
        error "paint: no track for the gate contacts between the [dict get $n high] um and [dict get $p low] um diffusions"
    }
    set terminals [concat [dict get $n terminals] [dict get $p terminals]]
    set index 0
    foreach group [gate_groups $n $pins] {
        lassign $group net c run
        set j [expr {$index % 2 ? [lindex $tracks end] : [lindex $tracks 0]}]
        foreach finger $run {
            set half_l [expr {[lindex $finger 1] / 2}]
            set gx [lindex $finger 4]
            rect poly [expr {$gx - $half_l}] [dict get $n high] [expr {$gx + $half_l}] [dict get $p low]
        }
        dict lappend bars $j [gate_contact $net $c $j $run]
        lappend terminals [list $net [list [list li $c $j]]]
        incr index
    }
    return [dict create c0 $c0 c1 [dict get $n c1] terminals $terminals]
}

# Return a stage's sequence: supply and output alternating, from the supply
proc paint::stage_sequence {supply output gate l fingers {output_first 0}} {
    set sequence {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend sequence [expr {($k + $output_first) % 2 ? $output : $supply}] [list $gate $l]
    }
    lappend sequence [expr {($fingers + $output_first) % 2 ? $output : $supply}]
    return $sequence
}

# Return a free pin node, on a pin column, near a net's first terminal
proc paint::pin_node {net terminals} {
    lassign [lindex $terminals 0 0] layer c0 j0
    set best ""
    for {set c 1} {$c < $route::columns} {incr c 2} {
        foreach j {5 6 4 7} {
            if {[route::free $net li $c $j] && [route::free $net m1 $c $j]
                && [route::free $net li [expr {$c - 1}] $j] && [route::free $net li [expr {$c + 1}] $j]} {
                set distance [expr {abs($c - $c0) + 2 * abs($j - $j0)}]
                if {$best eq "" || $distance < [lindex $best 0]} {
                    set best [list $distance $c $j]
                }
            }
        }
    }
    if {$best eq ""} {
        error "paint: no free pin node for $net"
    }
    route::claim $net li [lindex $best 1] [lindex $best 2]
    return [lrange $best 1 2]
}

# Paint the well and substrate tie
proc paint::tap {cell} {
    variable contact
    variable n_bottom
    variable p_top
    set site [flint12t::get site_width_um]
    set width [expr {$site * [dict get $cell drive]}]
    set height [flint12t::get height_um]
    set mid [flint12t::get midline_um]
    set half_c [expr {$contact / 2}]
    set tap_end 0.12
    set tie_low 0.505
    set tie_mid 0.55

    # one tie column a site
    for {set x [expr {$site / 2}]} {$x < $width} {set x [expr {$x + $site}]} {
        set spans [list psubdiff psubdiffcont $tie_low [expr {$mid - $tie_mid}] 0 \
                        nsubdiff nsubdiffcont [expr {$mid + $tie_mid}] [expr {$height - $tie_low}] $height]
        foreach {diff cont low high rail} $spans {
            rect $diff [expr {$x - $half_c}] $low [expr {$x + $half_c}] $high
            set centres [contacts [expr {$low + $tap_end - 0.06}] [expr {$high - $tap_end + 0.06}]]
            foreach y $centres {
                rect $cont [expr {$x - $half_c}] [expr {$y - $half_c}] [expr {$x + $half_c}] [expr {$y + $half_c}]
            }
            set li_low [expr {min($rail, [lindex $centres 0] - $half_c - 0.08)}]
            set li_high [expr {max($rail, [lindex $centres end] + $half_c + 0.08)}]
            rect locali [expr {$x - $half_c - 0.06}] $li_low [expr {$x + $half_c + 0.06}] $li_high
        }
    }

    row $width
    supplies [dict map {name entry} [port_table $cell] {lindex $entry 0}]
    # The ties get their own implant islands, kept one implant space off the
    # midline. Bands of the neighbours' implants run along both rails, so no
    # island meets another of its kind corner to corner across a row or cell edge.
    # The hvt implant runs through, as in every cell, so that it never meets
    # itself corner to corner where rows are flipped.
    set gap 0.38
    properties $width [list NSDM 0 $gap PSDM $gap [expr {$mid - $gap}] \
        NSDM [expr {$mid + $gap}] [expr {$height - $gap}] PSDM [expr {$height - $gap}] $height \
        HVTP $mid $height] "CORE WELLTAP"
}

# Paint a filler: wells, rails and implants
proc paint::fill {cell} {
    set width [expr {[flint12t::get site_width_um] * [dict get $cell drive]}]
    set mid [flint12t::get midline_um]
    set height [flint12t::get height_um]
    row $width
    supplies [dict map {name entry} [port_table $cell] {lindex $entry 0}]
    properties $width [list NSDM 0 $mid PSDM $mid $height HVTP $mid $height] "CORE SPACER"
}

# Paint one cell and save it
proc paint::cell {cell folder} {
    set name [dict get $cell cell]
    units internal
    snap internal
    drc off

    # standard-cell devices are locked in the tech file
    tech unlocked scnmos
    tech unlocked scpmoshvt
    cellname rename (UNNAMED) $name
    load $name
    switch [dict get $cell kind] {
        tap     { tap $cell }
        fill    { fill $cell }
        tl      { threshold $cell }
        default { logic $cell }
    }
    select top cell
    property GDS_FILE ""
    save [file join $folder $name]
}

# Run from Magic with FLINT_SPEC, FLINT_CELL and FLINT_OUT set
if {[info exists env(FLINT_CELL)]} {
    set status 0
    set work "[file normalize $env(FLINT_OUT)].[pid].part"
    if {[catch {
        set cell [spec::cell [spec::load $env(FLINT_SPEC)] $env(FLINT_CELL)]
        set name [dict get $cell cell]
        file mkdir $work
        paint::cell $cell $work
        file mkdir $env(FLINT_OUT)
        file rename -force [file join $work $name.mag] [file join $env(FLINT_OUT) $name.mag]
        puts "paint: [file join $env(FLINT_OUT) $name.mag]"
    } message]} {
        puts stderr $message
        set status 1
    }
    file delete -force $work
    exit $status
}
