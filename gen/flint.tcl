# flint12t layout painter

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here devices.tcl]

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
proc paint::properties {width implants {class CORE}} {
    set height [flint12t::get height_um]
    set hints {}
    foreach {hint low high} $implants {
        dict lappend hints $hint 0 [i $low] [i $width] [i $high]
    }
    dict for {hint values} $hints {
        property MASKHINTS_$hint {*}$values
    }
    property FIXED_BBOX [list 0 0 [i $width] [i $height]]
    property LEFclass $class
    property LEFsite [flint12t::get site]
    property LEFsymmetry "X Y"
}

# Label the supplies that the cell has as ports
proc paint::supplies {pin_index} {
    set height [flint12t::get height_um]
    set mid [flint12t::get midline_um]
    set x [flint12t::get pin_x0_um]
    set places [list \
        VGND [list metal1 0 ground abutment] \
        VPWR [list metal1 $height power abutment] \
        VNB  [list pwell [expr {$mid / 2}] ground ""] \
        VPB  [list nwell [expr {($mid + $height) / 2}] power ""]]
    dict for {name place} $places {
        if {[dict exists $pin_index $name]} {
            lassign $place layer y use shape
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
    set gap 0.38
    properties $width [list NSDM 0 $gap PSDM $gap [expr {$mid - $gap}] \
        NSDM [expr {$mid + $gap}] [expr {$height - $gap}] PSDM [expr {$height - $gap}] $height] "CORE WELLTAP"
}

# Paint a filler: wells, rails and implants
proc paint::fill {cell} {
    set width [expr {[flint12t::get site_width_um] * [dict get $cell drive]}]
    set mid [flint12t::get midline_um]
    set height [flint12t::get height_um]
    row $width
    supplies [dict map {name entry} [port_table $cell] {lindex $entry 0}]
    properties $width [list NSDM 0 $mid PSDM $mid $height] "CORE SPACER"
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
