# flint12t sense-net coupling check

namespace eval coupling {
    variable twins {sl sr inl inr}
    variable moving {clkn clkd tail sb rb lq lqb}

    # A twin is matched against the mirror image of the moving net. sb and rb,
    # and lq and lqb, are each other's image, so a mirrored cell has C(sl, sb)
    # equal to C(sr, rb), while C(sr, sb) stays small.
    variable images {sb rb rb sb lq lqb lqb lq}
    variable limit_fF 0.05
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Return a SPICE value in its base unit
proc coupling::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa - - scale]} {
        error "no number"
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# Return the statements of a netlist with their line numbers, continuations joined
proc coupling::statements {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "line $number continues nothing"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Return the one cell of an extracted netlist: its name, its nets and the
# summed capacitance in fF between each pair of nets
proc coupling::read {path} {
    if {![file isfile $path]} {
        error "no such netlist"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set cell ""
    set ended 0
    set nets [dict create]
    set capacitance [dict create]
    foreach statement [statements $text] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # wrapper
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                error "line $number opens a second subcircuit"
            }
            set cell [lindex $words 1]
            foreach net [lrange $words 2 end] {
                dict set nets $net 1
            }
            continue
        }
        if {$first eq ".ends" && $cell ne "" && !$ended} {
            set ended 1
            continue
        }
        if {$first eq ".end" && $ended} {
            continue
        }
        if {$cell eq "" || $ended} {
            error "line $number lies outside the subcircuit: '$line'"
        }

        # capacitors
        if {[string index $first 0] eq "c"} {
            if {[llength $words] != 4} {
                error "line $number is garbled: '$line'"
            }
            lassign $words - from to value
            if {[catch {number $value} farads]} {
                error "line $number: capacitor value '$value' does not parse"
            }
            dict set nets $from 1
            dict set nets $to 1
            set key [lsort [list $from $to]]
            set sum [expr {[dict exists $capacitance $key] ? [dict get $capacitance $key] : 0.0}]
            dict set capacitance $key [expr {$sum + $farads * 1e15}]
            continue
        }

        # devices, whose terminals come before the model and its parameters
        if {[string index $first 0] in {x m}} {
            set plain [lsearch -all -inline -not $words *=*]
            if {[llength $plain] < 3} {
                error "line $number is garbled: '$line'"
            }
            foreach net [lrange $plain 1 end-1] {
                dict set nets $net 1
            }
            continue
        }

        # Refuse resistors, because the sums are only whole on a netlist
        # extracted with parasitics c, where a net is one node.
        if {[string index $first 0] eq "r"} {
            error "line $number is a resistor ([lindex $words 0]), and the check reads capacitance-only netlists"
        }
        error "line $number is garbled: '$line'"
    }
    if {$cell eq ""} {
        error "no subcircuit"
    }
    if {!$ended} {
        error "subcircuit $cell has no .ends"
    }
    return [dict create cell $cell nets $nets capacitance $capacitance]
}

# Return the capacitance between two nets in fF, 0 when there is none
proc coupling::between {netlist from to} {
    set key [lsort [list $from $to]]
    if {[dict exists $netlist capacitance $key]} {
        return [dict get $netlist capacitance $key]
    }
    return 0.0
}

# Return the mirror image of a net
proc coupling::image {net} {
    variable images
    if {[dict exists $images $net]} {
        return [dict get $images $net]
    }
    return $net
}

# Return one row for each twin pair and moving net
proc coupling::rows {netlist} {
    variable twins
    variable moving
    set cell [dict get $netlist cell]

    # check every net exists
    foreach {left right} $twins {
        foreach {net twin} [list $left $right $right $left] {
            if {![dict exists $netlist nets $net]} {
                error "$cell has no net $net, the twin of $twin"
            }
        }
    }
    foreach net $moving {
        if {![dict exists $netlist nets $net]} {
            error "$cell has no net $net"
        }
    }

    # compare twins
    set result {}
    foreach {left right} $twins {
        foreach net $moving {
            set to_left [between $netlist $left $net]
            set to_right [between $netlist $right [image $net]]
            lappend result [dict create sense $left moving $net twin $right image [image $net] \
                left $to_left right $to_right difference [expr {abs($to_left - $to_right)}]]
        }
    }
    return $result
}

# Return the row with the largest difference
proc coupling::worst {rows} {
    if {[llength $rows] == 0} {
        error "no rows to pick the worst from"
    }
    set result [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row difference] > [dict get $result difference]} {
            set result $row
        }
    }
    return $result
}

# Return the rows over the limit
proc coupling::over {rows} {
    variable limit_fF
    return [lmap row $rows {
        if {[dict get $row difference] <= $limit_fF} continue
        set row
    }]
}

# Return the table of a cell
proc coupling::table {rows} {
    variable limit_fF
    set lines [list [format "%-5s %-6s %7s   %-5s %-6s %7s   %7s" sense moving "C fF" twin image "C fF" "diff fF"]]
    foreach row $rows {
        dict with row {
            lappend lines [format "%-5s %-6s %7.3f   %-5s %-6s %7.3f   %7.3f%s" $sense $moving $left \
                $twin $image $right $difference [expr {$difference > $limit_fF ? "  over" : ""}]]
        }
    }
    return [join $lines \n]
}

# Return the last line of a cell
proc coupling::verdict {cell rows} {
    variable limit_fF
    set worst [worst $rows]
    set where [format "%.3f fF (%s to %s, %s to %s)" [dict get $worst difference] [dict get $worst sense] \
        [dict get $worst moving] [dict get $worst twin] [dict get $worst image]]
    set count [llength [over $rows]]
    if {$count > 0} {
        return "$cell: fail, $count of [llength $rows] twin differences over $limit_fF fF, worst $where"
    }
    return "$cell: pass, worst twin difference $where"
}

# Check every netlist, print a table each, and return the count that failed
proc coupling::main {paths} {
    if {[llength $paths] == 0} {
        error "usage: tclsh benches/coupling.tcl NETLIST..."
    }
    set failed 0
    foreach path $paths {
        puts "coupling: $path"
        if {[catch {
            set netlist [read $path]
            set rows [rows $netlist]
        } message]} {
            puts "$path: fail, $message"
            incr failed
            continue
        }
        puts [table $rows]
        puts [verdict [dict get $netlist cell] $rows]
        if {[llength [over $rows]] > 0} {
            incr failed
        }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {coupling::main $argv} failed]} {
        puts stderr "coupling: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
