# flint12t front-end rules of the kit's KLayout deck

namespace eval feol {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck_path [file join libs.tech klayout drc sky130A.lydrc]

    # a rule that only the deck's front-end section codes, which proves it ran
    variable probe poly.7
}
source [file join $feol::root tests pinaccess.tcl]

# Stop the check with a message
proc feol::fail {text} {
    return -code error -errorcode {FLINT FEOL} "feol: $text"
}

# Return the kit's deck with its front-end section switched on
proc feol::deck {text} {
    set count [regsub -all -line {^FEOL(\s*)=(\s*)false\M} $text {FEOL\1=\2true } text]
    if {$count != 1} {
        fail "the deck has $count lines that switch its front-end section off, not 1"
    }
    return $text
}

# Return the first point of a report value, as {x y}
proc feol::place {value} {
    if {![regexp {^(?:polygon|edge-pair|edge|box|path): \(([-0-9.e]+),([-0-9.e]+)[;)]} $value -> x y]} {
        fail "unread report value: $value"
    }
    return [list $x $y]
}

# Return the section of a report between two of its tags
proc feol::section {text open close} {
    set first [string first $open $text]
    set last [string first $close $text [expr {max($first, 0)}]]
    if {$first < 0 || $last < 0} {
        fail "the report has no [string trim $open <>] section"
    }
    return [string range $text [expr {$first + [string length $open]}] [expr {$last - 1}]]
}

# Return the items of a report database, each {rule cell x y count}
proc feol::read_report {text} {
    variable probe
    if {![regexp {^<\?xml[^>]*>\s*<report-database>.*</report-database>\s*$} $text]} {
        fail "not a whole report database"
    }
    set rules [lmap {whole name} [regexp -all -inline {<name>([^<]+)</name>} \
        [section $text "\n <categories>" "\n </categories>"]] {set name}]
    if {$probe ni $rules} {
        fail "the report has no rule $probe, so the front-end section did not run"
    }
    set block [section $text "\n <items>" "\n </items>"]
    set items {}
    foreach {whole body} [regexp -all -inline {<item>(.*?)</item>} $block] {
        if {![regexp {<category>'?([^<']+)'?</category>} $body -> rule]
            || ![regexp {<cell>([^<]+)</cell>} $body -> cell]
            || ![regexp {<multiplicity>([0-9]+)</multiplicity>} $body -> count]
            || ![regexp {<value>([^<]+)</value>} $body -> value]} {
            fail "unread report item: [string trim $body]"
        }
        if {$rule ni $rules} {
            fail "report item of unknown rule $rule"
        }
        lappend items [list $rule $cell {*}[place $value] $count]
    }
    if {[llength $items] != [regexp -all {<item>} $block]} {
        fail "unread report items"
    }
    return $items
}

# Return one line for each rule and cell: its count and first place
proc feol::summary {items} {
    set counts [dict create]
    set first [dict create]
    foreach item $items {
        lassign $item rule cell x y count
        dict incr counts [list $rule $cell] $count
        if {![dict exists $first [list $rule $cell]]} {
            dict set first [list $rule $cell] "($x, $y)"
        }
    }
    set lines {}
    dict for {key count} $counts {
        lassign $key rule cell
        lappend lines "$rule: $count in $cell, first at [dict get $first $key]"
    }
    return $lines
}

# Return the kit's folder
proc feol::kit {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    return [file join $pdk $kit]
}

# Write each cell's GDS from its .mag with Magic
proc feol::stream {root folder cells} {
    set script [file join $folder stream.tcl]
    set text ""
    foreach cell $cells {
        set mag [file join $root build mag $cell]
        pinaccess::slurp $mag.mag "layout of $cell"
        append text "load $mag\ngds write [file join $folder $cell.gds]\n"
    }
    append text "quit -noprompt\n"
    pinaccess::spit $script $text
    if {[catch {exec magic -dnull -noconsole -rcfile [file join [kit] libs.tech magic [file tail [kit]].magicrc] $script \
            < /dev/null > [file join $folder stream.log] 2>@1} message]} {
        fail "Magic stopped writing GDS: $message"
    }
    foreach cell $cells {
        pinaccess::slurp [file join $folder $cell.gds] "GDS of $cell"
    }
}

# Run the deck on a GDS and return its report's items
proc feol::check {gds folder} {
    variable deck_path

    # copy the deck outside the repository, front-end rules on
    set scratch [exec mktemp -d]
    try {
        set copy [file join $scratch [file tail $deck_path]]
        pinaccess::spit $copy [deck [pinaccess::slurp [file join [kit] $deck_path] "KLayout deck"]]
        set report [file join $folder [file rootname [file tail $gds]].lyrdb]
        file delete $report
        if {[catch {exec klayout -b -r $copy -rd input=$gds -rd report=$report \
                > [file join $folder [file rootname [file tail $gds]].drc.log] 2>@1} message]} {
            fail "KLayout stopped on $gds: $message"
        }
    } finally {
        file delete -force $scratch
    }
    return [read_report [pinaccess::slurp $report "report of $gds"]]
}

# Check every library cell in rows between taps
proc feol::test {root folder} {
    uplevel #0 [list source [file join $root template flint12t.tcl]]
    set library [pinaccess::library [pinaccess::slurp [file join $root signoff flint12t.toml] "signoff configuration"]]
    set cells [dict get $library cells]
    set tap [dict get $library tap]
    file mkdir $folder

    # stream the cells
    puts "feol: streaming [llength $cells] cells with Magic"
    stream $root $folder $cells

    # place the rows
    set rows [file join $folder rows.gds]
    puts "feol: placing rows of tap, cell, cell mirrored and tap, in N over FS"
    set log [file join $folder rows.log]
    if {[catch {exec klayout -b -r [file join $root tests feol_rows.py] -rd folder=$folder -rd cells=[join $cells ,] \
            -rd tap=$tap -rd height=[flint12t::get height_um] -rd out=$rows > $log 2>@1}]} {
        fail "KLayout stopped placing the rows: [lindex [split [string trim [pinaccess::slurp $log log]] \n] 0]"
    }

    # run the deck
    puts "feol: running the kit's KLayout deck with its front-end rules"
    set items [check $rows $folder]
    foreach line [summary $items] {
        puts "feol: $line"
    }
    return $items
}

if {[info script] eq $::argv0} {
    fconfigure stdout -buffering line
    set folder [file join $feol::root build feol [clock format [clock seconds] -format %Y%m%d_%H%M%S]_[pid]]
    if {[catch {
        if {$argc != 0} {
            feol::fail "usage: tclsh tests/feol.tcl"
        }
        set items [feol::test $feol::root $folder]
        if {[llength $items] > 0} {
            feol::fail "FAIL, [tcl::mathop::+ {*}[lmap item $items {lindex $item 4}]] items"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "feol: PASS, no items"
}
