# flint12t characteriser

namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $char::here grid.tcl]
source [file join $char::root gen spec.tcl]
source [file join $char::root gen view.tcl]
source [file join $char::root gen spice.tcl]

namespace eval char {
    # corners of the first release, as the specification's limits give them
    variable corners {
        tt_025C_1v80 {process tt vdd 1.80 temp 25}
        ss_100C_1v60 {process ss vdd 1.60 temp 100}
    }

    # Leakage is read with gmin at 1e-18 S, because the default 1e-12 S adds
    # picoamperes at every node.
    variable options "gmin=1e-18"

    # input edge start, ns
    variable start_ns 0.1

    # settling time after the input ramp: a fixed part, ns, and a part that
    # grows with the load, ns at the cell's largest load
    variable settle_ns 0.3
    variable settle_at_largest_ns 8.0

    # time steps for each transient
    variable steps 2000

    # an output must end within this share of the supply of its rail
    variable rail_share 0.02

    # figures that each point prints
    variable point_figures {
        delay1 slew1 delay2 slew2 energy1 energy2 charge1 charge2 end1 end2
    }
}

# Stop the characteriser with a message
proc char::fail {text} {
    return -code error -errorcode {FLINT CHAR} "char: $text"
}

# Return a corner's process, supply and temperature
proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "unknown corner $name, expected one of [dict keys $corners]"
    }
    return [dict get $corners $name]
}

# Return the output pin, its Liberty function and timing sense of a kind
proc char::logic {kind} {
    switch -- $kind {
        inv          { return {output Y function (!A) sense negative_unate} }
        buf - clkbuf { return {output X function (A) sense positive_unate} }
        default      { fail "kind $kind has no combinational characterisation, only inv, buf and clkbuf do" }
    }
}

# Return the model lines of a corner, from the kit's combined models
proc char::models {process} {
    set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach name [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $kit continuous $name.spice]"
    }
    lappend lines ".include [file join $kit corners $process.spice]" \
        ".include [file join $kit corners $process specialized_cells.spice]" \
        ".include [file join $kit rescap res_typical__cap_typical.spice]" \
        ".include [file join $kit rescap res_typical__cap_typical__lin.spice]"
    return $lines
}

# Return the ports of one subcircuit in a SPICE file
proc char::ports {path name} {
    if {![file readable $path]} {
        fail "no extracted netlist $path"
    }
    set channel [open $path]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $name} {
            return [lrange $fields 2 end]
        }
    }
    fail "$path has no subcircuit $name"
}

# Return the points of a cell, one dict each, in Liberty's table order
proc char::plan {cell output} {
    variable start_ns
    variable settle_ns
    variable settle_at_largest_ns
    variable steps
    set loads [grid::loads $cell $output]
    set largest [lindex $loads end]
    set result {}
    set index 0
    foreach slew $grid::slews {
        foreach load $loads {
            grid::check $slew $load $loads
            incr index
            set ramp [expr {$slew / 0.6}]
            set width [expr {$ramp + $settle_ns + $settle_at_largest_ns * $load / $largest}]
            set second [expr {$start_ns + $ramp + $width}]
            set stop [expr {$second + $ramp + $width}]

            # run a little past the last window, so that its end lies inside
            lappend result [dict create index $index slew $slew load $load ramp $ramp \
                width $width second $second stop $stop end [expr {$stop * 1.01}] step [expr {$stop / $steps}]]
        }
    }
    return $result
}

# Return the deck that characterises one cell at one corner
proc char::deck {cell corner netlist points} {
    variable options
    variable start_ns
    set name [dict get $cell cell]
    set logic [logic [dict get $cell kind]]
    set output [dict get $logic output]
    set settings [char::corner $corner]
    set vdd [dict get $settings vdd]

    # instance pins by name, whatever the netlist's port order
    set nodes {}
    foreach port [ports $netlist $name] {
        lappend nodes [string tolower $port]
    }
    foreach needed [list a vgnd vnb vpb vpwr [string tolower $output]] {
        if {$needed ni $nodes} {
            fail "$netlist: $name has no port $needed"
        }
    }

    set lines [list "flint12t $name characterisation at $corner"]
    lappend lines {*}[models [dict get $settings process]]
    lappend lines ".option seed=1 $options" ".temp [dict get $settings temp]" \
        ".include [file normalize $netlist]" "" \
        "xdut [join $nodes] $name" \
        "vgnd vgnd 0 0" "vnb vnb 0 0" "vpwr vpwr 0 $vdd" "vpb vpb 0 $vdd" \
        "va a 0 pulse(0 $vdd ${start_ns}n 10p 10p 1n 10n)" \
        "cload [string tolower $output] 0 1f" "" ".control"

    # point lists, indexed from 1 in the loop
    set out [string tolower $output]
    foreach {list key unit} {ramps ramp n widths width n seconds second n stops stop n ends end n steps step n loads load p} {
        set values [lmap point $points {format %.7g [dict get $point $key]}]
        lappend lines "set $list = ( [join [lmap value $values {string cat $value $unit}]] )"
    }
    # The loop reads each list at the point's index, so the points must be
    # numbered 1, 2, 3 and so on in list order.
    set indices [lmap point $points {dict get $point index}]
    for {set position 0} {$position < [llength $indices]} {incr position} {
        if {[lindex $indices $position] != $position + 1} {
            fail "point [expr {$position + 1}] of the list has index [lindex $indices $position]"
        }
    }

    # edges of the output after the input rises and falls
    set inverting [expr {[dict get $logic sense] eq "negative_unate"}]
    set first [expr {$inverting ? "fall" : "rise"}]
    set second [expr {$inverting ? "rise" : "fall"}]
    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set slew_from [dict create rise $low fall $high]
    set slew_to [dict create rise $high fall $low]
    set start ${start_ns}n

    lappend lines \
        "foreach index [join $indices]" \
        "  alter cload = \$loads\[\$index\]" \
        "  alter @va\[pulse\] = \[ 0 $vdd $start \$ramps\[\$index\] \$ramps\[\$index\] \$widths\[\$index\] 1 \]" \
        "  tran \$steps\[\$index\] \$ends\[\$index\]" \
        "  meas tran delay1 trig v(a) val=$half rise=1 targ v($out) val=$half $first=1" \
        "  meas tran slew1 trig v($out) val=[dict get $slew_from $first] $first=1 targ v($out) val=[dict get $slew_to $first] $first=1" \
        "  meas tran delay2 trig v(a) val=$half fall=1 targ v($out) val=$half $second=1" \
        "  meas tran slew2 trig v($out) val=[dict get $slew_from $second] $second=1 targ v($out) val=[dict get $slew_to $second] $second=1" \
        "  meas tran supply1 integ i(vpwr) from=$start to=\$seconds\[\$index\]" \
        "  meas tran well1 integ i(vpb) from=$start to=\$seconds\[\$index\]" \
        "  meas tran supply2 integ i(vpwr) from=\$seconds\[\$index\] to=\$stops\[\$index\]" \
        "  meas tran well2 integ i(vpb) from=\$seconds\[\$index\] to=\$stops\[\$index\]" \
        "  meas tran input1 integ i(va) from=$start to=\$seconds\[\$index\]" \
        "  meas tran input2 integ i(va) from=\$seconds\[\$index\] to=\$stops\[\$index\]" \
        "  meas tran end1 find v($out) at=\$seconds\[\$index\]" \
        "  meas tran end2 find v($out) at=\$stops\[\$index\]" \
        "  let energy1 = -$vdd * (supply1 + well1)" \
        "  let energy2 = -$vdd * (supply2 + well2)" \
        "  let charge1 = -input1" \
        "  let charge2 = -input2" \
        "  echo \"point \$index delay1=\$&delay1 slew1=\$&slew1 delay2=\$&delay2 slew2=\$&slew2 energy1=\$&energy1 energy2=\$&energy2 charge1=\$&charge1 charge2=\$&charge2 end1=\$&end1 end2=\$&end2\"" \
        "  destroy all" \
        "end"

    # leakage in each input state
    foreach {state level} [list 0 0 1 $vdd] {
        lappend lines \
            "alter @va\[pulse\] = \[ $level $level 0 1n 1n 1n 10n \]" \
            "op" \
            "let leakage = -$vdd * (i(vpwr) + i(vpb))" \
            "echo \"leakage A=$state power=\$&leakage\"" \
            "destroy all"
    }
    lappend lines "echo \"done [llength $points]\"" ".endc" ".end" ""
    return [join $lines \n]
}

# Return the figures of every point and the leakage of each state from ngspice's output
proc char::parse {text count} {
    variable point_figures
    set points {}
    set leakage {}
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\y} $line] || [string match "*failed!*" $line]} {
            fail "ngspice: $line"
        }
        if {[string match "point *" $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set index [lindex $fields 1]
            if {![string is digit -strict $index] || $index < 1 || $index > $count} {
                fail "unreadable point line: $line"
            }
            if {[dict exists $points $index]} {
                fail "point $index printed twice"
            }
            set figures {}
            foreach field [lrange $fields 2 end] {
                if {![regexp {^(\w+)=(.*)$} $field -> key value]} {
                    fail "unreadable field '$field' in: $line"
                }
                if {$key ni $point_figures} {
                    fail "unknown figure $key in: $line"
                }
                if {$value eq ""} {
                    fail "point $index has no value for $key"
                }
                if {![view::is_number $value]} {
                    fail "point $index: $key = '$value' is not a number"
                }
                if {[dict exists $figures $key]} {
                    fail "point $index prints $key twice"
                }
                dict set figures $key [expr {double($value)}]
            }
            foreach key $point_figures {
                if {![dict exists $figures $key]} {
                    fail "point $index has no value for $key"
                }
            }
            dict set points $index $figures
        } elseif {[string match "leakage *" $line]} {
            if {![regexp {^leakage A=([01]) power=(\S*)$} $line -> state value]} {
                fail "unreadable leakage line: $line"
            }
            if {![view::is_number $value]} {
                fail "leakage at A=$state: '$value' is not a number"
            }
            if {[dict exists $leakage $state]} {
                fail "leakage at A=$state printed twice"
            }
            dict set leakage $state [expr {double($value)}]
        } elseif {[regexp {^done (\d+)$} $line -> printed]} {
            set done $printed
        }
    }
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $points $index]} {
            fail "no figures for point $index of $count"
        }
    }
    foreach state {0 1} {
        if {![dict exists $leakage $state]} {
            fail "no leakage for A=$state"
        }
    }
    if {$done != $count} {
        fail "ngspice did not reach the end of the deck"
    }
    return [dict create points $points leakage $leakage]
}

# Return the greatest of a list of numbers
proc char::greatest {values} {
    if {[llength $values] == 0} {
        fail "no values to take the greatest of"
    }
    set result [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# Return the Liberty figures of a cell from the raw figures, in ns, pF, pJ and nW
# Points off the grid, which have no reference point, give no input capacitance.
proc char::figures {cell corner points raw {on_grid 1}} {
    variable rail_share
    set logic [logic [dict get $cell kind]]
    set vdd [dict get [char::corner $corner] vdd]
    set inverting [expr {[dict get $logic sense] eq "negative_unate"}]
    set leakage [dict get $raw leakage]
    foreach state {0 1} {
        if {[dict get $leakage $state] < 0} {
            fail "leakage at A=$state is negative: [dict get $leakage $state] W"
        }
    }

    # edge 1 is the input rising, edge 2 the input falling
    set edges [expr {$inverting ? {fall rise} : {rise fall}}]
    set tables [dict create]
    set charges [dict create]
    foreach point $points {
        set index [dict get $point index]
        set figures [dict get $raw points $index]
        set load_f [expr {[dict get $point load] * 1e-12}]
        foreach edge {1 2} output_edge $edges state {1 0} {
            set level [dict get $figures end$edge]
            set target [expr {$output_edge eq "rise" ? $vdd : 0.0}]
            if {abs($level - $target) > $rail_share * $vdd} {
                fail "point $index: the output ends at $level V after input edge $edge, not within [expr {$rail_share * 100}]% of $target V"
            }
            if {[dict get $figures delay$edge] <= -1e-9 || [dict get $figures delay$edge] > 1e-6} {
                fail "point $index: delay$edge = [dict get $figures delay$edge] s is out of range"
            }
            if {[dict get $figures slew$edge] <= 0 || [dict get $figures slew$edge] > 1e-6} {
                fail "point $index: slew$edge = [dict get $figures slew$edge] s is out of range"
            }

            # internal energy: from the supplies, less leakage and the load's charge
            set duration [expr {$edge == 1 ? [dict get $point second] - $char::start_ns : [dict get $point stop] - [dict get $point second]}]
            set energy [expr {[dict get $figures energy$edge] - [dict get $leakage $state] * $duration * 1e-9}]
            if {$output_edge eq "rise"} {
                set energy [expr {$energy - $load_f * $vdd * $vdd}]
            }
            dict lappend tables cell_$output_edge [expr {[dict get $figures delay$edge] * 1e9}]
            dict lappend tables ${output_edge}_transition [expr {[dict get $figures slew$edge] * 1e9}]
            dict lappend tables ${output_edge}_power [expr {$energy * 1e12}]
            dict set charges $index $edge [expr {abs([dict get $figures charge$edge])}]
        }
    }

    set leakage_nw [dict map {state value} $leakage {expr {$value * 1e9}}]
    set result [dict create tables $tables leakage $leakage_nw \
        cell_leakage [expr {([dict get $leakage_nw 0] + [dict get $leakage_nw 1]) / 2.0}] \
        max_transition [greatest [concat [dict get $tables rise_transition] [dict get $tables fall_transition]]]]
    if {!$on_grid} {
        return $result
    }

    # input capacitance at the reference point, charge over swing
    lassign [grid::reference $cell [dict get $logic output]] reference_slew reference_load
    set reference ""
    foreach point $points {
        if {[dict get $point slew] == $reference_slew && [dict get $point load] == $reference_load} {
            set reference [dict get $point index]
        }
    }
    if {$reference eq ""} {
        fail "no point at the reference slew $reference_slew ns and load $reference_load pF"
    }
    set rise_capacitance [expr {[dict get $charges $reference 1] / $vdd * 1e12}]
    set fall_capacitance [expr {[dict get $charges $reference 2] / $vdd * 1e12}]
    return [dict merge $result [dict create rise_capacitance $rise_capacitance \
        fall_capacitance $fall_capacitance capacitance [expr {($rise_capacitance + $fall_capacitance) / 2.0}]]]
}

# Run ngspice in a run folder of its own and return its output
proc char::simulate {folder deck} {
    if {[catch {spice::run $folder $deck} text]} {
        fail $text
    }
    return $text
}

# Characterise one cell at one corner and write its Liberty cell group
proc char::run {specfile corner name output} {
    source [file join $char::here liberty.tcl]
    set cell [spec::cell [spec::load $specfile] $name]
    set logic [logic [dict get $cell kind]]
    char::corner $corner
    set full flint12t__$name
    set netlist [file join $char::root build extracted $full.spice]
    set lef [file join $char::root build views lef $full.lef]
    set folder [file join $char::root build char $corner $name]

    set points [plan $cell [dict get $logic output]]
    puts "char: $full at $corner, [llength $points] transients and 2 operating points in $folder"
    set begin [clock milliseconds]
    set text [simulate $folder [deck $cell $corner $netlist $points]]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]

    set raw [parse $text [llength $points]]
    set figures [figures $cell $corner $points $raw]
    set loads [grid::loads $cell [dict get $logic output]]
    set group [liberty::cell $full [liberty::area $lef] $logic $grid::slews $loads $figures]
    view::write $group\n $output
    puts [format "char: %s at %s: %d transients in %.1f s" $full $corner [llength $points] $seconds]
}

# Join the cell groups of one corner into its library
proc char::library {corner output groups} {
    source [file join $char::here liberty.tcl]
    set cells {}
    foreach path $groups {
        if {![file readable $path]} {
            fail "no cell group $path"
        }
        set channel [open $path]
        lappend cells [string trimright [read $channel]]
        close $channel
    }
    set command "tclsh char/char.tcl library $corner"
    view::write [liberty::library $corner [char::corner $corner] $cells $command] $output
    puts "char: $output with [llength $cells] cells"
}

if {[info script] eq $::argv0} {
    if {[catch {
        if {[lindex $argv 0] eq "library" && [llength $argv] >= 4} {
            lassign $argv - corner output
            char::library $corner $output [lrange $argv 3 end]
        } elseif {[llength $argv] == 4} {
            char::run {*}$argv
        } else {
            char::fail "usage: tclsh char/char.tcl SPECFILE CORNER CELL OUTPUT, or library CORNER OUTPUT GROUP..."
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
