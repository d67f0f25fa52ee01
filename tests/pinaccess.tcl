# flint12t pin-access test

namespace eval pinaccess {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable openroad /usr/local/bin/openroad
    variable top pinaccess
    variable seed 1
    variable threads 1

    # A floorplan this small routes clean in the first pass or two, and a
    # violation that the router can't repair would otherwise run 64 passes.
    variable passes 20

    # least count of gaps between tap columns in a row
    variable gaps 4

    # core margin for the ports, in sites and rows
    variable margin_sites 12
    variable margin_rows 2

    # DRT warnings that say nothing about the cells
    variable benign {DRT-0349}
}
source [file join $pinaccess::root template flint12t.tcl]

# Stop the test with a message
proc pinaccess::fail {text} {
    return -code error -errorcode {FLINT PINACCESS} "pinaccess: $text"
}

# Return the text of a file, or fail naming what it should have been
proc pinaccess::slurp {path what} {
    if {![file readable $path]} {
        fail "no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file whole
proc pinaccess::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Return the library's cells and its tap from the signoff configuration
proc pinaccess::library {text} {
    if {![regexp -line {^cells\s*=\s*\[(.*)\]\s*$} $text -> list]} {
        fail "the signoff configuration has no cells line"
    }
    if {![regexp -line {^tap\s*=\s*"([^"]+)"\s*$} $text -> tap]} {
        fail "the signoff configuration names no tap"
    }
    set cells [regexp -all -inline {[^",\s]+} $list]
    if {$tap ni $cells} {
        fail "the tap $tap is not among the cells"
    }
    return [dict create cells $cells tap $tap]
}

# Return a cell abstract: class, size and the pins with their use and shapes
proc pinaccess::read_lef {text} {
    set macro ""
    set pins {}
    set pin ""
    set layer ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $fields 0] {
            MACRO { set macro [lindex $fields 1] }
            CLASS {
                if {$pin eq ""} {
                    set class [lrange $fields 1 end]
                }
            }
            SIZE { lassign $fields - width - height }
            PIN {
                set pin [lindex $fields 1]
                dict set pins $pin {use SIGNAL direction INPUT rects {}}
            }
            DIRECTION { dict set pins $pin direction [lindex $fields 1] }
            USE {
                if {$pin ne ""} {
                    dict set pins $pin use [lindex $fields 1]
                }
            }
            LAYER { set layer [lindex $fields 1] }
            RECT {
                if {$pin ne ""} {
                    dict with pins $pin {
                        lappend rects [list $layer {*}[lrange $fields 1 4]]
                    }
                }
            }
            END {
                if {[lindex $fields 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    foreach need {macro class width height} {
        if {![info exists $need] || [set $need] eq ""} {
            fail "the abstract has no $need"
        }
    }
    return [dict create name $macro class $class width $width height $height pins $pins]
}

# Return the signal pins of an abstract
proc pinaccess::signals {abstract} {
    set names {}
    dict for {name pin} [dict get $abstract pins] {
        if {[dict get $pin use] in {SIGNAL CLOCK}} {
            lappend names $name
        }
    }
    return $names
}

# Return the first free site at or after cursor for a cell of width sites
proc pinaccess::fit {cursor width pitch sites} {
    if {$cursor % $pitch == 0} {
        incr cursor
    }
    set next [expr {($cursor / $pitch + 1) * $pitch}]
    if {$width < $pitch ? $cursor + $width > $next : $cursor % $pitch != 1} {
        set cursor [expr {$next + 1}]
    }
    if {$cursor + $width > $sites - 1} {
        return ""
    }
    return $cursor
}

# Place each cell as N and FN in an N row and as S and FS in the FS row above
# it, first fit between the tap columns. A cell wider than a gap starts at a
# gap and the taps under it are cleared.
proc pinaccess::plan {cells widths pitch} {
    variable gaps
    set widest [tcl::mathfunc::max {*}$widths]
    set columns [expr {max($gaps, ($widest + $pitch) / $pitch)}]
    set sites [expr {$columns * $pitch + 1}]
    set pair 0
    set cursor 1
    set placements {}
    set cleared {}
    foreach cell $cells width $widths {
        foreach {upper lower} {N S FN FS} {
            set start [fit $cursor $width $pitch $sites]
            if {$start eq ""} {
                incr pair
                set start [fit 1 $width $pitch $sites]
            }
            lappend placements [list ${cell}_$upper $cell $upper [expr {2 * $pair}] $start]
            lappend placements [list ${cell}_$lower $cell $lower [expr {2 * $pair + 1}] $start]
            for {set column [expr {$start - 1 + $pitch}]} {$column < $start + $width} {incr column $pitch} {
                lappend cleared [list [expr {2 * $pair}] $column] [list [expr {2 * $pair + 1}] $column]
            }
            set cursor [expr {$start + $width}]
        }
    }
    return [dict create rows [expr {2 * $pair + 2}] sites $sites placements $placements cleared $cleared]
}

# Return the Verilog netlist with every kept signal pin on a port of its own
proc pinaccess::netlist {top placements abstracts dropped} {
    set ports {}
    set declarations {}
    set instances {}
    foreach spot $placements {
        lassign $spot name cell
        set abstract [dict get $abstracts $cell]
        set connections {}
        foreach pin [signals $abstract] {
            if {"$name $pin" in $dropped} {
                continue
            }
            set port ${name}_$pin
            lappend ports $port
            set direction [string tolower [dict get $abstract pins $pin direction]]
            lappend declarations "    $direction $port;"
            lappend connections ".$pin\($port\)"
        }
        lappend instances "    [dict get $abstract name] $name ([join $connections {, }]);"
    }
    return [join [list "// written by tclsh tests/pinaccess.tcl" \
        "module $top ([join $ports {, }]);" {*}$declarations {*}$instances endmodule ""] \n]
}

# Classify the router's log: pins with no access point, errors, unknown DRT
# warnings, the last violation count and the count of pins with no access point
proc pinaccess::read_log {text} {
    variable benign
    set log [dict create no_access {} errors {} warnings {} unparsed {} violations "" no_ap "" complete 0]
    foreach line [split $text \n] {
        if {[regexp {\[(ERROR|WARNING) DRT-0073\]} $line]} {
            if {[regexp {No access point for (\S+)/(\S+) \(} $line -> inst pin]} {
                dict lappend log no_access [list $inst $pin]
            } else {
                dict lappend log unparsed $line
            }
        } elseif {[regexp {^\[(ERROR|CRITICAL) |^Error: } $line]} {
            dict lappend log errors $line
        } elseif {[regexp {^\[WARNING (DRT-\d+)\]} $line -> id]} {
            if {$id ni $benign} {
                dict lappend log warnings $line
            }
        } elseif {[string match *DRT-0199* $line]} {
            if {[regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> count]} {
                dict set log violations $count
            } else {
                dict lappend log unparsed $line
            }
        } elseif {[string match *stdCellPinNoAp* $line]} {
            if {[regexp {^#stdCellPinNoAp\s+= (\d+)$} $line -> count]} {
                dict set log no_ap $count
            } else {
                dict lappend log unparsed $line
            }
        } elseif {[string match {\[INFO DRT-0198\] Complete detail routing.} $line]} {
            dict set log complete 1
        }
    }
    return $log
}

# Return the count of violations in a detailed-routing DRC report
proc pinaccess::read_drc {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s*$|^#|^\s+srcs: |^\s+bbox = |^\s+congestion } $line]} {
            fail "unknown line in the DRC report: $line"
        }
    }
    return $count
}

# Return the two routing layers of a via
proc pinaccess::via_layers {name} {
    if {[regexp {^L1M1_} $name]} {
        return {li1 met1}
    }
    if {[regexp {^M([1-4])M([2-5])_} $name -> lower upper] && $upper == $lower + 1} {
        return [list met$lower met$upper]
    }
    fail "unknown via $name"
}

# Return the wires and vias of a ROUTED statement as segments
# {layers x1 y1 x2 y2}, a via being a zero-length segment on both its layers
proc pinaccess::segments {tokens} {
    set segments {}
    set index 0
    set count [llength $tokens]
    while {$index < $count} {
        set token [lindex $tokens $index]
        if {$token in {ROUTED NEW FIXED COVER NOSHIELD}} {
            set layer [lindex $tokens [incr index]]
            set last {}
            incr index
        } elseif {$token eq "("} {
            set x [lindex $tokens [incr index]]
            set y [lindex $tokens [incr index]]
            if {$x eq "*"} { set x [lindex $last 0] }
            if {$y eq "*"} { set y [lindex $last 1] }
            if {![string is integer -strict $x] || ![string is integer -strict $y]} {
                fail "unreadable point in a routed net"
            }
            set close [lsearch -start $index $tokens )]
            if {$close < 0} {
                fail "unclosed point in a routed net"
            }
            if {$last ne ""} {
                lappend segments [list [list $layer] {*}$last $x $y]
            }
            set last [list $x $y]
            set index [expr {$close + 1}]
        } elseif {$token in {RECT VIRTUAL}} {
            set close [lsearch -start $index $tokens )]
            if {$close < 0 || $last eq ""} {
                fail "unreadable $token in a routed net"
            }
            set index [expr {$close + 1}]
            lappend segments [list [list $layer] {*}$last {*}$last]
        } elseif {$token in {MASK STYLE TAPERRULE}} {
            incr index 2
        } elseif {$token eq "TAPER"} {
            incr index
        } elseif {$token eq "+"} {
            break
        } else {
            if {$last eq ""} {
                fail "via $token with no point in a routed net"
            }
            set layers [via_layers $token]
            lappend segments [list $layers {*}$last {*}$last]
            set layer [lindex $layers [expr {[lindex $layers 0] eq $layer}]]
            incr index
        }
    }
    return $segments
}

# Split a DEF section into statements, each a list of tokens without the dash
proc pinaccess::statements {tokens section} {
    set start [lsearch -exact $tokens $section]
    set end [lsearch -start $start -exact $tokens END]
    while {$end >= 0 && [lindex $tokens $end+1] ne $section} {
        set end [lsearch -start $end+1 -exact $tokens END]
    }
    if {$start < 0 || $end < 0} {
        return ""
    }
    set statements {}
    set current {}
    foreach token [lrange $tokens $start+3 $end-1] {
        if {$token eq ";"} {
            lappend statements [lrange $current 1 end]
            set current {}
        } else {
            lappend current $token
        }
    }
    if {$current ne ""} {
        fail "unfinished statement in $section"
    }
    return $statements
}

# Read a routed DEF: units, components, ports and nets
proc pinaccess::read_def {text} {
    set tokens [regexp -all -inline {\S+} [regsub -all -line {#.*$} $text ""]]
    if {[lrange $tokens end-1 end] ne {END DESIGN}} {
        fail "the DEF does not end with END DESIGN"
    }
    if {![regexp {UNITS DISTANCE MICRONS (\d+) ;} [join $tokens] -> units]} {
        fail "the DEF gives no units"
    }
    foreach section {COMPONENTS PINS NETS} {
        set $section [statements $tokens $section]
        if {[set $section] eq ""} {
            fail "the DEF has no $section section"
        }
    }

    set components {}
    foreach tokens $COMPONENTS {
        set at [lsearch -regexp $tokens {^(FIXED|PLACED)$}]
        if {$at >= 0} {
            lassign [lrange $tokens $at+2 $at+5] x y - orient
            dict set components [lindex $tokens 0] [dict create master [lindex $tokens 1] x $x y $y orient $orient]
        }
    }

    set ports {}
    foreach tokens $PINS {
        set layer [lsearch -exact $tokens LAYER]
        set at [lsearch -regexp $tokens {^(FIXED|PLACED)$}]
        if {$layer < 0 || $at < 0} {
            continue
        }
        lassign [lrange $tokens $layer+1 $layer+9] layer - x1 y1 - - x2 y2
        lassign [lrange $tokens $at+2 $at+5] x y - orient
        dict set ports [lindex $tokens 0] [list $layer {*}[place [list $x1 $y1 $x2 $y2] $orient $x $y 0 0]]
    }

    set nets {}
    foreach tokens $NETS {
        set name [lindex $tokens 0]
        set connections {}
        set index 1
        while {[lindex $tokens $index] eq "("} {
            lappend connections [lrange $tokens $index+1 $index+2]
            incr index 4
        }
        set routed [lsearch -exact $tokens ROUTED]
        set segments [expr {$routed < 0 ? {} : [segments [lrange $tokens $routed end]]}]
        dict set nets $name [dict create connections $connections segments $segments]
    }
    return [dict create units $units components $components ports $ports nets $nets]
}

# Return a rectangle in a cell of size w by h, placed at x, y in orient; a
# port rectangle is placed about its origin (w and h zero)
proc pinaccess::place {rect orient x y w h} {
    lassign $rect x1 y1 x2 y2
    switch -- $orient {
        N  { set rect [list $x1 $y1 $x2 $y2] }
        FN { set rect [list [expr {$w - $x2}] $y1 [expr {$w - $x1}] $y2] }
        S  { set rect [list [expr {$w - $x2}] [expr {$h - $y2}] [expr {$w - $x1}] [expr {$h - $y1}]] }
        FS { set rect [list $x1 [expr {$h - $y2}] $x2 [expr {$h - $y1}]] }
        default { fail "orientation $orient is none of N, FN, S, FS" }
    }
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Tell whether two segments or shapes {layers x1 y1 x2 y2} meet
proc pinaccess::meets {segment shape} {
    lassign $segment layers ax1 ay1 ax2 ay2
    lassign $shape sides bx1 by1 bx2 by2
    set common 0
    foreach layer $layers {
        if {$layer in $sides} {
            set common 1
        }
    }
    return [expr {$common
        && min($ax1, $ax2) <= $bx2 && max($ax1, $ax2) >= $bx1
        && min($ay1, $ay2) <= $by2 && max($ay1, $ay2) >= $by1}]
}

# Return the segments of a net grouped into connected sets, by index
proc pinaccess::groups {segments} {
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[meets [lindex $segments $i] [lindex $segments $j]]} {
                set a $i
                while {$parent($a) != $a} { set a $parent($a) }
                set b $j
                while {$parent($b) != $b} { set b $parent($b) }
                set parent($a) $b
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        set a $i
        while {$parent($a) != $a} { set a $parent($a) }
        lappend groups $a
    }
    return $groups
}

# Check every expected net {port inst pin} in a read DEF and return the
# failures as {inst pin reason}
proc pinaccess::check_nets {def expected abstracts} {
    set scale [dict get $def units]
    set failures {}
    foreach net $expected {
        lassign $net port inst pin
        if {![dict exists $def nets $port]} {
            lappend failures [list $inst $pin "no net $port in the DEF"]
            continue
        }
        set connections [dict get $def nets $port connections]
        if {[lsort $connections] ne [lsort [list [list PIN $port] [list $inst $pin]]]} {
            lappend failures [list $inst $pin "net $port joins [join $connections {, }]"]
            continue
        }
        set segments [dict get $def nets $port segments]
        if {$segments eq ""} {
            lappend failures [list $inst $pin "net $port has no routed wire"]
            continue
        }
        if {![dict exists $def ports $port] || ![dict exists $def components $inst]} {
            lappend failures [list $inst $pin "the DEF does not place $port and $inst"]
            continue
        }

        # place the port's and the pin's shapes in DEF units
        set ends [list [dict get $def ports $port]]
        set component [dict get $def components $inst]
        set abstract [dict get $abstracts [dict get $component master]]
        set pins {}
        foreach shape [dict get $abstract pins $pin rects] {
            set rect [lmap value [lrange $shape 1 4] {expr {round($value * $scale)}}]
            lappend pins [list [lindex $shape 0] {*}[place $rect [dict get $component orient] \
                [dict get $component x] [dict get $component y] \
                [expr {round([dict get $abstract width] * $scale)}] [expr {round([dict get $abstract height] * $scale)}]]]
        }

        # look for both ends in one connected set of wires
        set groups [groups $segments]
        set at_port {}
        set at_pin {}
        foreach segment $segments group $groups {
            foreach shape $ends {
                if {[meets $segment $shape]} { lappend at_port $group }
            }
            foreach shape $pins {
                if {[meets $segment $shape]} { lappend at_pin $group }
            }
        }
        set joined 0
        foreach group $at_port {
            if {$group in $at_pin} {
                set joined 1
            }
        }
        if {$at_port eq ""} {
            lappend failures [list $inst $pin "net $port does not reach its port"]
        } elseif {$at_pin eq ""} {
            lappend failures [list $inst $pin "net $port does not reach the pin"]
        } elseif {!$joined} {
            lappend failures [list $inst $pin "net $port is open between port and pin"]
        }
    }
    return $failures
}

# Return the setup that tests/pinaccess_route.tcl reads
proc pinaccess::setup {values} {
    set lines {}
    dict for {name value} $values {
        lappend lines [list set $name $value]
    }
    return [join $lines \n]\n
}

# Run OpenROAD on a round's setup and return its exit status
proc pinaccess::route {root here} {
    variable openroad
    set ::env(FLINT_SETUP) [file join $here setup.tcl]
    set script [file join $root tests pinaccess_route.tcl]
    if {[catch {exec $openroad -no_init -no_splash -exit $script >& [file join $here openroad.log]} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            fail "OpenROAD did not run: $message"
        }
        return [lindex [dict get $options -errorcode] 2]
    }
    return 0
}

# Judge the last round's exit status, log, DRC report and DEF; return the
# failures and whether the DEF was checked
proc pinaccess::judge {status log drc def expected abstracts} {
    set failures {}
    if {$status != 0} {
        lappend failures [list "" "" "OpenROAD exited with status $status"]
    }
    foreach line [concat [dict get $log errors] [dict get $log warnings]] {
        lappend failures [list "" "" "OpenROAD: $line"]
    }
    foreach line [dict get $log unparsed] {
        lappend failures [list "" "" "unreadable log line: $line"]
    }
    if {![dict get $log complete]} {
        lappend failures [list "" "" "detailed routing did not complete"]
    }
    foreach {key what} {no_ap "pins with no access point" violations "detailed-routing violations"} {
        set count [dict get $log $key]
        if {$count eq ""} {
            lappend failures [list "" "" "the log gives no count of $what"]
        } elseif {$count > 0} {
            lappend failures [list "" "" "the log counts $count $what"]
        }
    }

    # compare the DRC report with the log's count
    if {[catch {read_drc [slurp $drc "DRC report"]} count]} {
        lappend failures [list "" "" $count]
    } elseif {[dict get $log violations] ne "" && $count != [dict get $log violations]} {
        lappend failures [list "" "" "the DRC report holds $count violations, the log [dict get $log violations]"]
    }

    # check that every kept pin is routed to its port
    if {[catch {read_def [slurp $def "routed DEF"]} def]} {
        lappend failures [list "" "" $def]
        return [list $failures 0]
    }
    if {[catch {check_nets $def $expected $abstracts} nets]} {
        lappend failures [list "" "" $nets]
        return [list $failures 0]
    }
    return [list [concat $failures $nets] 1]
}

# Place and route every row cell in every orientation in a folder; print
# the outcome for each cell and orientation and return the failures
proc pinaccess::test {root folder} {
    variable top
    variable seed
    variable threads
    variable passes
    variable margin_sites
    variable margin_rows
    uplevel #0 [list source [file join $root template flint12t.tcl]]
    uplevel #0 [list source [file join $root block taps.tcl]]
    info default ::flint12t::place_tap_columns pitch pitch
    set site [flint12t::get site_width_um]
    set height [flint12t::get height_um]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : [flint12t::get kit]}]

    # read the library
    set library [library [slurp [file join $root signoff flint12t.toml] "signoff configuration"]]
    set lefs [list [file join $pdk $kit libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef] \
        [file join $root build views lef [flint12t::get site]_site.lef]]
    foreach lef $lefs {
        slurp $lef LEF
    }
    set abstracts {}
    set logic {}
    set fills {}
    foreach cell [dict get $library cells] {
        set lef [file join $root build views lef $cell.lef]
        lappend lefs $lef
        set abstract [read_lef [slurp $lef "abstract of $cell"]]
        dict set abstracts $cell $abstract
        switch -glob -- [dict get $abstract class] {
            {CORE WELLTAP} {}
            {CORE SPACER}  { lappend fills [list [dict get $abstract width] $cell] }
            CORE*          { lappend logic $cell }
            default        { fail "$cell has class [dict get $abstract class]" }
        }
    }
    if {$fills eq ""} {
        fail "the library has no filler"
    }
    set fill [lindex [lsort -real -index 0 $fills] 0 1]

    # plan the floorplan
    set failures {}
    set names {}
    set widths {}
    foreach cell $logic {
        lappend names [regsub {^.*?__} $cell ""]
        set width [expr {round([dict get $abstracts $cell width] / $site)}]
        if {abs($width * $site - [dict get $abstracts $cell width]) > 0.001} {
            fail "$cell is not a whole number of sites wide"
        }
        if {$width >= $pitch} {
            lappend failures [list "" "" "$cell is $width sites wide, more than the [expr {$pitch - 1}] between taps"]
        }
        lappend widths $width
    }
    set plan [plan $names $widths $pitch]
    set placements [lmap spot [dict get $plan placements] {
        lset spot 1 [lindex $logic [lsearch $names [lindex $spot 1]]]
    }]
    set margin_x [expr {$margin_sites * $site}]
    set margin_y [expr {$margin_rows * $height}]
    set core_x [expr {[dict get $plan sites] * $site}]
    set core_y [expr {[dict get $plan rows] * $height}]
    set core [lmap value [list $margin_x $margin_y [expr {$margin_x + $core_x}] [expr {$margin_y + $core_y}]] {format %.3f $value}]
    set die [lmap value [list 0 0 [expr {2 * $margin_x + $core_x}] [expr {2 * $margin_y + $core_y}]] {format %.3f $value}]
    file mkdir $folder
    puts "pinaccess: [llength $logic] cells, [llength $placements] instances in [dict get $plan rows] rows of [dict get $plan sites] sites, run folder $folder"

    # route, leaving off each pin that has no access point in the next round
    set dropped {}
    set limit 1
    foreach spot $placements {
        incr limit [llength [signals [dict get $abstracts [lindex $spot 1]]]]
    }
    for {set round 1} {$round <= $limit} {incr round} {
        set here [file join $folder round_$round]
        file mkdir $here
        set expected {}
        foreach spot $placements {
            lassign $spot name cell
            foreach pin [signals [dict get $abstracts $cell]] {
                if {[list $name $pin] ni $dropped} {
                    lappend expected [list ${name}_$pin $name $pin]
                }
            }
        }
        spit [file join $here $top.v] [netlist $top $placements $abstracts $dropped]
        spit [file join $here setup.tcl] [setup [dict create \
            lefs $lefs netlist [file join $here $top.v] top $top site [flint12t::get site] \
            die $die core $core row_count [dict get $plan rows] row_sites [dict get $plan sites] \
            tracks $flint12t::tracks tap [dict get $library tap] fill $fill pitch $pitch \
            cleared [dict get $plan cleared] \
            placements [lmap spot $placements {list [lindex $spot 0] {*}[lrange $spot 2 4]}] \
            threads $threads seed $seed passes $passes \
            drc [file join $here drc.rpt] def [file join $here routed.def]]]
        set start [clock milliseconds]
        set status [route $root $here]
        set log [read_log [slurp [file join $here openroad.log] "OpenROAD log"]]
        set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
        if {[dict get $log no_access] eq ""} {
            puts "pinaccess: round $round, [llength $expected] nets, OpenROAD status $status after $seconds s"
            break
        }
        foreach access [dict get $log no_access] {
            lassign $access name pin
            if {$access in $dropped || [list ${name}_$pin $name $pin] ni $expected} {
                fail "round $round reports no access point for $name/$pin, which it does not route"
            }
            lappend dropped $access
            lappend failures [list $name $pin "no access point (DRT-0073)"]
            puts "pinaccess: round $round, no access point for $name/$pin after $seconds s, left off in the next round"
        }
    }
    if {$round > $limit} {
        fail "more rounds than signal pins"
    }
    lassign [judge $status $log [file join $here drc.rpt] [file join $here routed.def] $expected $abstracts] judged checked
    lappend failures {*}$judged

    # report each cell and orientation
    foreach cell $logic short $names {
        foreach orient {N FN S FS} {
            set routed {}
            set failed {}
            foreach pin [signals [dict get $abstracts $cell]] {
                set reasons {}
                foreach failure $failures {
                    if {[lrange $failure 0 1] eq [list ${short}_$orient $pin]} {
                        lappend reasons [lindex $failure 2]
                    }
                }
                if {$reasons ne ""} {
                    lappend failed "$pin [join $reasons {, }]"
                } elseif {$checked} {
                    lappend routed $pin
                } else {
                    lappend failed "$pin not checked"
                }
            }
            if {$routed ne ""} {
                lappend failed "[join $routed] routed"
            }
            puts [format "pinaccess: %-12s %-2s  %s" $short $orient [join $failed {; }]]
        }
    }
    foreach failure $failures {
        if {[lindex $failure 0] eq ""} {
            puts "pinaccess: [lindex $failure 2]"
        }
    }
    return $failures
}

# Apply a fault patch to a copy of the tree, rebuild the cell's abstract
# there, and fail unless the test then fails on the cell's pin
proc pinaccess::fault {root folder patch cell pin} {
    set tree [file join $folder tree]
    file mkdir $tree
    if {![file readable $patch]} {
        fail "no patch $patch"
    }

    # copy the tree as it stands, files not yet added included
    set files [split [string trim [exec git -C $root ls-files --cached --others --exclude-standard]] \n]
    foreach file $files {
        if {[file isfile [file join $root $file]]} {
            file mkdir [file dirname [file join $tree $file]]
            file copy [file join $root $file] [file join $tree $file]
        }
    }
    puts "pinaccess: copied [llength $files] files to $tree"

    # patch the copy
    if {[catch {exec patch -p1 -d $tree -i [file normalize $patch] >& [file join $folder patch.out]}]} {
        fail "[file tail $patch] does not apply:\n[slurp [file join $folder patch.out] "patch output"]"
    }
    puts "pinaccess: applied [file tail $patch]"

    # rebuild the cell's abstract, the others copied as built
    set name [flint12t::get library]__$cell
    file mkdir [file join $tree build views lef]
    foreach lef [glob -directory [file join $root build views lef] *.lef] {
        if {[file tail $lef] ne "$name.lef"} {
            file copy $lef [file join $tree build views lef]
        }
    }
    set start [clock seconds]
    if {[catch {exec make -C $tree build/views/lef/$name.lef >& [file join $folder make.out]}]} {
        fail "the patched $cell does not build:\n[slurp [file join $folder make.out] "make output"]"
    }
    puts "pinaccess: rebuilt the abstract of $cell in [expr {[clock seconds] - $start}] s"

    # run the test on the copy
    set seen {}
    foreach failure [test $tree [file join $folder run]] {
        lassign $failure inst at
        if {$at eq $pin && [regexp "^${cell}_(N|FN|S|FS)\$" $inst -> orient]} {
            lappend seen $orient
        }
    }
    if {$seen eq ""} {
        fail "the test does not fail on $cell pin $pin with [file tail $patch]"
    }
    puts "pinaccess: the fault is seen on $cell pin $pin in [join [lsort -unique $seen] {, }]"
}

if {[info script] eq $::argv0} {
    fconfigure stdout -buffering line
    set root $pinaccess::root
    set folder [file join $root build pinaccess [clock format [clock seconds] -format %Y%m%d_%H%M%S]_[pid]]
    set start [clock seconds]
    if {[catch {
        switch -- [lindex $argv 0] {
            "" {
                if {[pinaccess::test $root $folder] ne ""} {
                    pinaccess::fail "FAIL after [expr {[clock seconds] - $start}] s"
                }
            }
            fault {
                if {[llength $argv] != 4} {
                    pinaccess::fail "usage: tclsh tests/pinaccess.tcl fault PATCH CELL PIN"
                }
                pinaccess::fault $root ${folder}_fault {*}[lrange $argv 1 end]
            }
            default { pinaccess::fail "usage: tclsh tests/pinaccess.tcl ?fault PATCH CELL PIN?" }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "pinaccess: PASS after [expr {[clock seconds] - $start}] s"
}
