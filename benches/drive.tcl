# flint12t drive bench

namespace eval drive {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd 1.8
    variable length_um 0.15
    variable tolerance 0.10
    variable kit_prefix sky130_fd_sc_hd__
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8_hvt

    # figures the deck prints, in uA
    variable figures {
        ours_up ours_down kit_up kit_down
        bare_ours_n bare_ours_p bare_kit_n bare_kit_p
    }
}

# Stop the bench with a message
proc drive::fail {text} {
    return -code error -errorcode {FLINT DRIVE} "drive: $text"
}

# Return the lines of a file, or fail naming what it should have been
proc drive::lines {path what} {
    if {![file readable $path]} {
        fail "no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Return the kind of a cell, the second column of its spec line
proc drive::kind_of {specfile cell} {
    foreach line [lines $specfile "spec file"] {
        set fields [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
        if {[lindex $fields 0] eq $cell} {
            if {[llength $fields] < 2} {
                fail "$specfile has no kind for $cell"
            }
            return [lindex $fields 1]
        }
    }
    fail "$cell is not in $specfile"
}

# Return the output pin of a kind and whether it inverts
proc drive::polarity {kind} {
    switch -- $kind {
        inv          { return {output Y inverting 1} }
        buf - clkbuf { return {output X inverting 0} }
        default      { fail "kind $kind has no drive bench, only inv, buf and clkbuf do" }
    }
}

# Return the ports and devices of one subcircuit in a SPICE or CDL file
proc drive::read_subckt {path name} {
    set text [join [lines $path netlist] \n]

    # join continuation lines
    set text [regsub -all {\n\+} $text " "]

    set inside 0
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] eq $name} {
            set inside 1
            set ports [lrange $fields 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [list $ports $devices]
        } elseif {$inside && [string match x* $first]} {
            lassign $fields label d g s b model
            set device [dict create name $label d $d g $g s $s b $b model $model]
            foreach parameter [lrange $fields 6 end] {
                if {[regexp {^(\w+)=(.*)$} $parameter -> key value]} {
                    dict set device [string tolower $key] $value
                }
            }
            lappend devices $device
        }
    }
    fail "$path has no complete subcircuit $name"
}

# Check the port order that the deck's instance lines assume
proc drive::check_ports {path ports output} {
    set expected [list A VGND VNB VPB VPWR $output]
    if {$ports ne $expected} {
        fail "$path has ports {$ports}, the bench needs {$expected}"
    }
}

# Return the total width and finger count of each side of the output stage
proc drive::output_stage {path devices output} {
    variable nfet
    variable pfet
    variable length_um
    set stage [dict create n_um 0.0 n_fingers 0 p_um 0.0 p_fingers 0]
    foreach device $devices {
        if {[dict get $device d] ne $output && [dict get $device s] ne $output} {
            continue
        }
        set label [dict get $device name]
        set model [dict get $device model]
        if {$model eq $nfet} {
            set side n
        } elseif {$model eq $pfet} {
            set side p
        } else {
            fail "$path: $label on $output is a $model, the bare check knows only $nfet and $pfet"
        }
        foreach key {w l} {
            if {![dict exists $device $key] || ![is_number [dict get $device $key]]} {
                fail "$path: $label has no plain number for $key="
            }
        }
        foreach key {m nf mult} {
            if {[dict exists $device $key] && [dict get $device $key] != 1} {
                fail "$path: $label has $key=[dict get $device $key], the bench counts one finger a line"
            }
        }
        if {abs([dict get $device l] - $length_um) > 1e-6} {
            fail "$path: $label has l=[dict get $device l], the bare check is drawn at $length_um um"
        }
        dict set stage ${side}_um [expr {[dict get $stage ${side}_um] + [dict get $device w]}]
        dict incr stage ${side}_fingers
    }
    foreach side {n p} {
        if {[dict get $stage ${side}_fingers] == 0} {
            fail "$path: no ${side}fet has its drain or source on $output"
        }
    }
    return $stage
}

# Tell whether a string is a plain finite decimal number
proc drive::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# Return the deck text of one cell pair
proc drive::deck {pair} {
    variable vdd
    variable nfet
    variable pfet
    variable length_um
    dict with pair {}
    set high [expr {$inverting ? 0 : $vdd}]
    set low [expr {$inverting ? $vdd : 0}]
    set lines [list "* flint12t drive, $ours against $kit" \
        ".lib $models tt" ".include $ours_netlist" ".include $kit_netlist" \
        ".temp 25" "" "vpwr vpwr 0 $vdd" "vin_up in_up 0 $high" "vin_down in_down 0 $low" ""]

    # hold each output at the opposite rail
    foreach {prefix subckt} [list ours $ours kit $kit] {
        lappend lines \
            "x${prefix}_up in_up 0 0 vpwr vpwr ${prefix}_up $subckt" \
            "v${prefix}_up ${prefix}_up 0 0" \
            "x${prefix}_down in_down 0 0 vpwr vpwr ${prefix}_down $subckt" \
            "v${prefix}_down ${prefix}_down 0 $vdd"
    }
    lappend lines ""

    # One device per side carries the stage's fingers as nf, because ngspice
    # bins the model on the finger width and a single wide device at 0.42 um
    # fingers carries 11% more current.
    foreach {prefix stage} [list ours $ours_stage kit $kit_stage] {
        dict with stage {}
        lappend lines \
            [format "xbare_%s_n bare_%s_n vpwr 0 0 %s w=%.4f l=%.3f nf=%d" $prefix $prefix $nfet $n_um $length_um $n_fingers] \
            "vbare_${prefix}_n bare_${prefix}_n 0 $vdd" \
            [format "xbare_%s_p bare_%s_p 0 vpwr vpwr %s w=%.4f l=%.3f nf=%d" $prefix $prefix $pfet $p_um $length_um $p_fingers] \
            "vbare_${prefix}_p bare_${prefix}_p 0 0"
    }

    # print every current in uA, positive when the device drives
    lappend lines "" ".control" "op"
    foreach {figure sign} {
        ours_up 1 ours_down -1 kit_up 1 kit_down -1
        bare_ours_n -1 bare_ours_p 1 bare_kit_n -1 bare_kit_p 1
    } {
        lappend lines "let $figure = [expr {$sign > 0 ? "" : "-"}]i(v$figure) * 1e6" \
            "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Run ngspice on a deck in its own folder and return the log's path
proc drive::run {folder text} {
    file mkdir $folder
    set log [file join $folder run.log]
    file delete $log
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel

    # Write the settings into the run folder, since ngspice reads .spiceinit
    # from its working directory before the models load.
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set previous [pwd]
    cd $folder
    try {
        exec ngspice -b deck.sp >& run.log
    } trap CHILDSTATUS {message options} {
        fail "ngspice exited with status [lindex [dict get $options -errorcode] 2], see $log"
    } on error {message} {
        fail "ngspice did not run in $folder: $message"
    } finally {
        cd $previous
    }
    return $log
}

# Return the figures that an ngspice log prints as NAME = VALUE
proc drive::parse {log names} {
    set lines [lines $log "ngspice output"]
    if {[string trim [join $lines ""]] eq ""} {
        fail "$log is empty"
    }

    # refuse any error ngspice reported
    foreach line $lines {
        if {[regexp -nocase {\merror\M|\maborted\M} $line]} {
            fail "$log: ngspice reported: [string trim $line]"
        }
    }

    set figures [dict create]
    foreach line $lines {
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $figures $name]} {
            fail "$log prints $name twice"
        }
        if {![is_number $value]} {
            fail "$log: $name = '$value' is not a number"
        }
        dict set figures $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$log has no value for $name"
        }
    }
    return $figures
}

# Return the weaker edge and its ratio
proc drive::weaker {ratio_up ratio_down} {
    if {$ratio_up < $ratio_down} {
        return [list pull-up $ratio_up]
    } elseif {$ratio_down < $ratio_up} {
        return [list pull-down $ratio_down]
    }
    return [list both $ratio_up]
}

# Hold a cell's current to the bare transistor's, return the difference in percent
proc drive::cross_check {name edge cell_uA bare_uA} {
    variable tolerance
    if {$bare_uA <= 0} {
        fail "$name $edge: the bare transistor carries [format %.1f $bare_uA] uA"
    }
    set difference [expr {($cell_uA - $bare_uA) / $bare_uA}]
    if {abs($difference) > $tolerance} {
        fail [format "%s %s carries %.1f uA against %.1f uA in the bare transistor, %+.1f%%, past the %g%% allowed" \
            $name $edge $cell_uA $bare_uA [expr {100 * $difference}] [expr {100 * $tolerance}]]
    }
    return [expr {100 * $difference}]
}

# Measure one cell pair and return its figures
proc drive::measure {cell models} {
    variable root
    variable kit_prefix
    variable figures
    set kind [kind_of [file join $root specs flint12t.cells] $cell]
    set pair [polarity $kind]
    set output [dict get $pair output]
    set ours flint12t__$cell
    set kit $kit_prefix$cell
    dict set pair ours $ours
    dict set pair kit $kit
    dict set pair models $models

    # read both netlists and the CDL
    foreach {prefix name} [list ours $ours kit $kit] {
        set path [file join $root build extracted $name.spice]
        if {![file exists $path]} {
            fail "no extracted netlist $path, signoff extract wrote none for $name"
        }
        lassign [read_subckt $path $name] ports devices
        check_ports $path $ports $output
        dict set pair ${prefix}_netlist $path
        if {$prefix eq "kit"} {
            dict set pair kit_stage [output_stage $path $devices $output]
        }
    }
    set cdl [file join $root build views cdl $ours.cdl]
    if {![file exists $cdl]} {
        fail "no CDL $cdl, make builds it"
    }
    dict set pair ours_stage [output_stage $cdl [lindex [read_subckt $cdl $ours] 1] $output]

    puts "drive: $cell simulating $ours against $kit in build/drive/$cell"
    set start [clock milliseconds]
    set log [run [file join $root build drive $cell] [deck $pair]]
    set values [parse $log $figures]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # judge every figure before any ratio
    foreach figure $figures {
        if {[dict get $values $figure] <= 0} {
            fail "$cell: $figure is [dict get $values $figure] uA, the device does not drive"
        }
    }
    set checks {}
    foreach {prefix name} [list ours $ours kit $kit] {
        foreach {edge side} {pull-up p pull-down n} {
            set figure [expr {$edge eq "pull-up" ? "${prefix}_up" : "${prefix}_down"}]
            set cell_uA [dict get $values $figure]
            set bare_uA [dict get $values bare_${prefix}_$side]
            set stage [dict get $pair ${prefix}_stage]
            set difference [cross_check $name $edge $cell_uA $bare_uA]
            lappend checks [list $name $edge [dict get $stage ${side}_um] [dict get $stage ${side}_fingers] \
                $cell_uA $bare_uA $difference]
        }
    }

    set ratio_up [expr {[dict get $values ours_up] / [dict get $values kit_up]}]
    set ratio_down [expr {[dict get $values ours_down] / [dict get $values kit_down]}]
    lassign [weaker $ratio_up $ratio_down] edge ratio
    puts [format "drive: %s up %.3f down %.3f, weaker %s, %.1f s" $cell $ratio_up $ratio_down $edge $seconds]
    return [dict merge $pair $values [dict create cell $cell ratio_up $ratio_up ratio_down $ratio_down \
        weaker_edge $edge weaker_ratio $ratio checks $checks seconds $seconds]]
}

# Name the commit of the working tree
proc drive::commit {} {
    variable root
    set head [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain] ne ""} {
        append head ", modified"
    }
    return $head
}

# Return the report text
proc drive::report {results commit arguments} {
    variable vdd
    set lines [list "Written by `tclsh benches/drive.tcl $arguments` on commit $commit." "" \
        "# Output drive against the kit" "" \
        "Each flint12t cell and the sky130_fd_sc_hd cell of the same name were simulated in DC at tt, $vdd V and 25 C,\
        from the netlists that `signoff extract` wrote to build/extracted. The input sets the output to one rail while\
        a voltage source holds the output at the other rail, and that source's current is the drive.\
        A ratio is our current over the kit's, and the weaker edge is the one with the smaller ratio.\
        The widths are the totals of the output stage's fingers, ours from the CDL and the kit's from its extracted netlist." "" \
        "| Cell | Kit cell | Pull-up ours / kit (uA) | Ratio | Pull-down ours / kit (uA) | Ratio | Weaker | Output n / p, ours and kit (um) |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach result $results {
        dict with result {
            lappend lines [format "| %s | %s | %.1f / %.1f | %.3f | %.1f / %.1f | %.3f | %s %.3f | %.3f / %.3f and %.3f / %.3f |" \
                $ours $kit $ours_up $kit_up $ratio_up $ours_down $kit_down $ratio_down $weaker_edge $weaker_ratio \
                [dict get $ours_stage n_um] [dict get $ours_stage p_um] [dict get $kit_stage n_um] [dict get $kit_stage p_um]]
        }
    }

    lappend lines "" "# Bare transistors" "" \
        "Each output stage was simulated again as one sky130_fd_pr__nfet_01v8 and one sky130_fd_pr__pfet_01v8_hvt\
        of L = 0.15 um, with the stage's total width and finger count and with Vgs = Vds = $vdd V in magnitude.\
        The finger count matters because the models are binned on the finger width.\
        The bench fails when a cell's current is more than 10% off the bare transistor's." "" \
        "| Cell | Edge | Width (um) | Fingers | Cell (uA) | Bare (uA) | Difference |" \
        "|---|---|---|---|---|---|---|"
    foreach result $results {
        foreach check [dict get $result checks] {
            lassign $check name edge width fingers cell_uA bare_uA difference
            lappend lines [format "| %s | %s | %.3f | %d | %.1f | %.1f | %+.1f%% |" \
                $name $edge $width $fingers $cell_uA $bare_uA $difference]
        }
    }
    lappend lines ""
    return [join $lines \n]
}

# Extract every pair, measure it and write the report
proc drive::main {arguments} {
    variable root
    variable kit_prefix
    if {[llength $arguments] < 2} {
        fail "usage: tclsh benches/drive.tcl OUTPUT.md CELL..."
    }
    set output [file normalize [lindex $arguments 0]]
    set cells [lrange $arguments 1 end]

    # refuse a kind the bench does not know before anything runs
    foreach cell $cells {
        polarity [kind_of [file join $root specs flint12t.cells] $cell]
    }

    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        fail "no models at $models"
    }

    # extract both cells of every pair
    set names {}
    foreach cell $cells {
        lappend names flint12t__$cell $kit_prefix$cell
    }
    puts "drive: extracting [join $names]"
    set previous [pwd]
    cd $root
    try {
        exec signoff extract signoff/flint12t.toml {*}$names 2>@1
    } trap CHILDSTATUS {message} {
        fail "signoff extract failed: $message"
    } on error {message} {
        fail "signoff extract did not run: $message"
    } finally {
        cd $previous
    }

    set results {}
    foreach cell $cells {
        lappend results [measure $cell $models]
    }

    # write through a temporary file, so a failed run leaves no report
    set text [report $results [commit] [join $arguments]]
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.part $output
    puts "drive: wrote $output"
}

if {[info script] eq $::argv0} {
    if {[catch {drive::main $argv} message options]} {
        if {[dict get $options -errorcode] eq {FLINT DRIVE}} {
            puts stderr $message
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
