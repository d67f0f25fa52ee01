# flint12t interpolation study

namespace eval between {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $between::here char.tcl]
source [file join $between::root gen verilog.tcl]

namespace eval between {
    variable cells {inv_1 buf_2 clkbuf_4}
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable specfile [file join $root specs flint12t.cells]
    variable libraries [file join $root build views lib]
    variable runs [file join $root build char between]

    # bar: 5% of the simulated value or 2 ps, whichever is larger
    variable bar_share 0.05
    variable bar_ns 0.002

    # files the study reads, for the note on uncommitted changes
    variable inputs {
        char/between.tcl char/char.tcl char/grid.tcl char/liberty.tcl
        gen/verilog.tcl gen/spec.tcl gen/devices.tcl gen/view.tcl
        template/flint12t.tcl specs/flint12t.cells
    }
}

# Stop the study with a message
proc between::fail {text} {
    return -code error -errorcode {FLINT BETWEEN} "between: $text"
}

# Return the geometric midpoints of each pair of neighbours
proc between::midpoints {values} {
    set result {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [format %.6g [expr {sqrt($low * $high)}]]
    }
    return $result
}

# Return the points at the given slews and loads, as char::plan builds them
# The settling time scales with the largest load of the cell's grid, not with
# the largest of the given loads, so that a point matches char::plan's.
proc between::plan {slews loads grid_loads} {
    set largest [lindex $grid_loads end]
    set result {}
    set index 0
    foreach slew $slews {
        foreach load $loads {
            grid::check $slew $load $grid_loads
            incr index
            set ramp [expr {$slew / 0.6}]
            set width [expr {$ramp + $char::settle_ns + $char::settle_at_largest_ns * $load / $largest}]
            set second [expr {$char::start_ns + $ramp + $width}]
            set stop [expr {$second + $ramp + $width}]
            lappend result [dict create index $index slew $slew load $load ramp $ramp \
                width $width second $second stop $stop end [expr {$stop * 1.01}] step [expr {$stop / $char::steps}]]
        }
    }
    return $result
}

# Return the Liberty of a corner, or fail if it was never built
proc between::liberty {corner} {
    variable libraries
    set path [file join $libraries flint12t__$corner.lib]
    if {![file isfile $path] || ![file readable $path]} {
        fail "no Liberty file $path, run make all"
    }
    return $path
}

# Return the slew and load indices of a cell's first table in a Liberty
proc between::axes {liberty module} {
    set channel [open $liberty]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$module\")" $text]
    if {$start < 0} {
        fail "$liberty has no cell $module"
    }
    set result {}
    foreach index {index_1 index_2} {
        if {![regexp -start $start "$index\\(\"(\[^\"\]*)\"\\)" $text -> values]} {
            fail "$liberty has no $index for $module"
        }
        lappend result [lmap value [split $values ,] {string trim $value}]
    }
    return $result
}

# Fail unless two axes hold the same numbers
proc between::same_axis {what found wanted} {
    if {[llength $found] != [llength $wanted]} {
        fail "$what has [llength $found] values, the grid [llength $wanted]"
    }
    foreach value $found grid $wanted {
        if {![view::is_number $value] || abs($value - $grid) > 1e-9 + 1e-6 * abs($grid)} {
            fail "$what reads $found, the grid $wanted"
        }
    }
}

# Return what sta interpolates at each point, one dict of tables each
proc between::interpolate {liberty cell points folder} {
    set module [dict get $cell cell]
    lassign [verilog::pins $cell] input output
    file mkdir $folder
    set netlist [file join $folder probe.v]
    set script [file join $folder dcalc.tcl]
    view::write [verilog::netlist $module $input $output] $netlist

    set result {}
    foreach point $points {
        set slew [dict get $point slew]
        set load [dict get $point load]
        view::write [verilog::script $liberty $netlist $module $input $output $slew $load] $script
        if {[catch {verilog::run $script} report]} {
            fail "point [dict get $point index] at $slew ns and $load pF: $report"
        }
        if {[catch {verilog::read_report $report $module $input $output $slew $load} values]} {
            fail "point [dict get $point index] at $slew ns and $load pF: $values"
        }
        lappend result $values
    }
    return $result
}

# Return the share of the simulated value a difference is, in percent, or
# an empty string for a simulated value of zero
proc between::percent {difference simulated} {
    if {$simulated == 0} {
        return ""
    }
    return [expr {100.0 * $difference / abs($simulated)}]
}

# Return a percentage as the report prints it
proc between::percent_text {difference simulated} {
    set percent [percent $difference $simulated]
    return [expr {$percent eq "" ? "n/a" : [format %+.1f%% $percent]}]
}

# Return the larger arm of the bar at a simulated value, ns
proc between::allowance {simulated} {
    variable bar_share
    variable bar_ns
    return [expr {max($bar_share * abs($simulated), $bar_ns)}]
}

# Return the share of the bar that a difference takes
# The 2 ps arm keeps the allowance above zero, so a simulated delay near
# zero, as at the largest slew and least load, is judged in ps alone.
proc between::share {difference simulated} {
    return [expr {abs($difference) / [allowance $simulated]}]
}

# Tell whether a difference is within the bar
proc between::meets {difference simulated} {
    return [expr {abs($difference) <= [allowance $simulated]}]
}

# Return the comparison that takes the largest share of the bar, the first on a tie
proc between::worst {comparisons} {
    if {[llength $comparisons] == 0} {
        fail "no comparisons to pick the worst of"
    }
    set result ""
    set largest -1.0
    foreach comparison $comparisons {
        set share [share [dict get $comparison difference] [dict get $comparison simulated]]
        if {$share > $largest} {
            set largest $share
            set result $comparison
        }
    }
    return $result
}

# Simulate and interpolate one cell at one corner, return its worst point per table
proc between::study {cell corner} {
    variable tables
    variable runs
    set name [dict get $cell name]
    set module [dict get $cell cell]
    set output [dict get [char::logic [dict get $cell kind]] output]
    set liberty [liberty $corner]
    set netlist [file join $char::root build extracted $module.spice]
    set folder [file join $runs $corner $name]

    # refuse a netlist newer than the Liberty, since the tables would be of another layout
    if {[file isfile $netlist] && [file mtime $netlist] > [file mtime $liberty]} {
        fail "$netlist is newer than $liberty, run make all"
    }

    # place the midpoints inside the grid that the Liberty was written on
    set grid_loads [grid::loads $cell $output]
    lassign [axes $liberty $module] liberty_slews liberty_loads
    same_axis "the slew index of $module in [file tail $liberty]" $liberty_slews $grid::slews
    same_axis "the load index of $module in [file tail $liberty]" $liberty_loads $grid_loads
    set points [plan [midpoints $grid::slews] [midpoints $grid_loads] $grid_loads]
    file delete -force $folder

    # simulate the midpoints
    puts "between: $module at $corner, [llength $points] transients in $folder"
    set begin [clock milliseconds]
    set text [char::simulate $folder [char::deck $cell $corner $netlist $points]]
    set raw [char::parse $text [llength $points]]
    set simulated [dict get [char::figures $cell $corner $points $raw 0] tables]
    puts [format "between: %s at %s simulated in %.1f s" $module $corner [expr {([clock milliseconds] - $begin) / 1000.0}]]

    # read the interpolation
    set begin [clock milliseconds]
    set interpolated [interpolate $liberty $cell $points [file join $folder sta]]
    puts [format "between: %s at %s read from %s at %d points in %.1f s" $module $corner \
        [file tail $liberty] [llength $points] [expr {([clock milliseconds] - $begin) / 1000.0}]]

    # compare each table
    set result {}
    foreach table $tables {
        set comparisons {}
        foreach point $points value [dict get $simulated $table] values $interpolated {
            set estimate [dict get $values $table]
            lappend comparisons [dict create slew [dict get $point slew] load [dict get $point load] \
                simulated $value interpolated $estimate difference [expr {$estimate - $value}]]
        }
        set largest [lindex $comparisons 0]
        set past {}
        foreach comparison $comparisons {
            set difference [dict get $comparison difference]
            if {![meets $difference [dict get $comparison simulated]]} {
                lappend past $comparison
            }
            if {abs($difference) > abs([dict get $largest difference])} {
                set largest $comparison
            }
        }
        set worst [worst $comparisons]
        dict set worst largest $largest
        dict set worst cell $module
        dict set worst corner $corner
        dict set worst table $table
        dict set worst past $past
        set failing [llength $past]
        lappend result $worst
        puts [format "between: %s %s %s worst %+.2f ps at %s ns and %s pF, %d of %d points past the bar" \
            $module $corner $table [expr {[dict get $worst difference] * 1000.0}] \
            [dict get $worst slew] [dict get $worst load] $failing [llength $points]]
    }
    return $result
}

# Return the short commit and the study's inputs that differ from it
proc between::commit {} {
    variable root
    variable inputs
    set head [exec git -C $root rev-parse --short HEAD]
    set changed {}
    foreach line [split [exec git -C $root status --porcelain --untracked-files=all] \n] {
        if {$line ne ""} {
            lappend changed [lindex [string range $line 3 end] end]
        }
    }
    set ours {}
    foreach path $inputs {
        if {$path in $changed} {
            lappend ours $path
        }
    }
    return [dict create head $head changed [llength $changed] inputs $ours]
}

# Return the report text
proc between::report {results commit command seconds} {
    variable cells
    variable corners
    set head [dict get $commit head]
    set count [dict get $commit changed]
    set ours [dict get $commit inputs]
    if {$count == 0} {
        set state "The work tree had no uncommitted changes."
    } else {
        set state "The work tree had uncommitted changes in $count [expr {$count == 1 ? "path" : "paths"}]"
        if {[llength $ours] > 0} {
            append state ", of which [join $ours {, }] [expr {[llength $ours] == 1 ? "is" : "are"}] read by the study."
        } else {
            append state ", none of them read by the study."
        }
    }
    if {[dict exists $commit moved]} {
        append state " HEAD moved to [dict get $commit moved] while the study ran."
    }
    set tables [llength $results]
    set meeting 0
    foreach result $results {
        if {[llength [dict get $result past]] == 0} {
            incr meeting
        }
    }
    set sta [exec sta -version]
    set written [clock format [tcl::mathfunc::max {*}[lmap corner $corners {file mtime [liberty $corner]}]] \
        -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]

    set count [expr {([llength $grid::slews] - 1) * ($grid::points - 1)}]
    set lines [list "Written by `$command` on commit $head." "" \
        "# Interpolation between grid points" "" \
        "Each of [join $cells {, }] was simulated at [join $corners { and }] at the $count points that lie at the geometric\
        midpoints of neighbouring grid slews and loads, in one ngspice run per cell and corner through char::deck,\
        from the extracted netlists in build/extracted. OpenSTA $sta read the same points from\
        build/views/lib/flint12t__CORNER.lib with report_dcalc, one run per point; it interpolates the tables\
        linearly in slew and load. Both Liberty files are those that `make all` left there, the later written at $written.\
        The study ran on commit $head and took [format %.0f $seconds] s. $state" "" \
        "A difference is the interpolated value less the simulated one, so a negative delay difference is optimistic.\
        The bar is 5% of the simulated value or 2 ps, whichever is larger. The worst point of a table is the one\
        that takes the largest share of that bar, so where the simulated value is under 40 ps the 2 ps arm decides,\
        and a simulated value near zero needs no percentage to be judged. The last column gives the largest\
        difference in ps, which can lie at another point." "" \
        "| Cell | Corner | Table | Slew (ns) | Load (pF) | Simulated (ps) | Difference (ps) | Difference | Share of bar | Points past bar | Bar | Largest difference (ps) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach result $results {
        dict with result {
            set failing [llength $past]
            set far [format "%+.2f at %s ns, %s pF" [expr {[dict get $largest difference] * 1000.0}] \
                [dict get $largest slew] [dict get $largest load]]
            lappend lines [format "| %s | %s | %s | %s | %s | %.2f | %+.2f | %s | %.2f | %d of $count | %s | %s |" \
                $cell $corner $table $slew $load [expr {$simulated * 1000.0}] [expr {$difference * 1000.0}] \
                [percent_text $difference $simulated] [share $difference $simulated] \
                $failing [expr {$failing == 0 ? "meets" : "fails"}] $far]
        }
    }
    lappend lines "" "$meeting of $tables tables meet the bar at every midpoint."

    # list every point past the bar
    if {$meeting < $tables} {
        lappend lines "" "# Points past the bar" "" \
            "| Cell | Corner | Table | Slew (ns) | Load (pF) | Simulated (ps) | Interpolated (ps) | Difference (ps) | Difference | Share of bar |" \
            "|---|---|---|---|---|---|---|---|---|---|"
        foreach result $results {
            foreach comparison [dict get $result past] {
                dict with comparison {
                    lappend lines [format "| %s | %s | %s | %s | %s | %.2f | %.2f | %+.2f | %s | %.2f |" \
                        [dict get $result cell] [dict get $result corner] [dict get $result table] $slew $load \
                        [expr {$simulated * 1000.0}] [expr {$interpolated * 1000.0}] [expr {$difference * 1000.0}] \
                        [percent_text $difference $simulated] [share $difference $simulated]]
                }
            }
        }
    }
    lappend lines ""
    return [join $lines \n]
}

# Run the study and write the report
proc between::main {arguments} {
    variable cells
    variable corners
    variable specfile
    if {[llength $arguments] != 1} {
        fail "usage: tclsh char/between.tcl REPORT.md"
    }
    set output [file normalize [lindex $arguments 0]]
    set begin [clock milliseconds]
    set commit [commit]

    # refuse a missing Liberty before anything runs
    foreach corner $corners {
        liberty $corner
    }

    set library [spec::load $specfile]
    set results {}
    foreach corner $corners {
        foreach name $cells {
            lappend results {*}[study [spec::cell $library $name] $corner]
        }
    }
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    set head [dict get [commit] head]
    if {$head ne [dict get $commit head]} {
        dict set commit moved $head
    }

    # write through a temporary file, so a failed run leaves no report
    set text [report $results $commit "tclsh char/between.tcl [join $arguments]" $seconds]
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.part $output
    puts [format "between: wrote %s in %.1f s" $output $seconds]
}

if {[info script] eq $::argv0} {
    if {[catch {between::main $argv} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "FLINT"} {
            puts stderr $message
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
