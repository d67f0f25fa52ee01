# flint12t least CLK width bench

source [file join [file dirname [file normalize [info script]]] .. char tl.tcl]
source [file join $char::root gen verilog.tcl]

namespace eval widths {}

# Stop the bench with a message
proc widths::fail {text} {
    return -code error -errorcode {FLINT BENCH} "widths: $text"
}

# Return the least high and low CLK widths of a cell from its Liberty, ns,
# as {slews widths} each, read by the Verilog writer's Liberty reader
proc widths::liberty {path full} {
    set where "$full in $path"
    set libraries [verilog::bodies [verilog::members [verilog::liberty_text $path] $path] library]
    if {[llength $libraries] != 1} {
        fail "$path holds [llength $libraries] library groups, not one"
    }
    set library [verilog::members [lindex $libraries 0] $path]
    set cells [verilog::bodies $library cell $full]
    if {[llength $cells] != 1} {
        fail "$path has no cell $full"
    }
    set clocks [verilog::bodies [verilog::members [lindex $cells 0] $where] pin CLK]
    if {[llength $clocks] != 1} {
        fail "$where has no pin CLK"
    }
    set timing [verilog::timing [verilog::members [lindex $clocks 0] "$where pin CLK"] min_pulse_width "" "$where pin CLK"]
    set templates [verilog::templates $library $path]
    set result [dict create]
    foreach {kind edge} {high rise low fall} {
        lassign [verilog::table $timing ${edge}_constraint related_pin_transition $templates "$where least CLK width"] slews - values
        dict set result $kind [list $slews [lindex $values 0]]
    }
    return $result
}

# Return the width one step below the Liberty's: the resolution of the search
proc widths::below {kind slew width} {
    lassign [dict get $tlchar::brackets $kind] short long
    set step [expr {($long - $short) / (1 << $tlchar::bisections)}]
    return [expr {max($width - $step, [tlchar::ramp $slew] + $short)}]
}

# Run every screened pair at the Liberty's widths and one step below, and
# fail unless each resolves at the Liberty's width
proc widths::main {specfile corner name screenfile libfile} {
    set cell [spec::cell [spec::load $specfile] $name]
    set full [dict get $cell cell]
    set vdd [dict get [char::corner $corner] vdd]
    set netlist [file join $char::root build extracted $full.spice]
    set screen [tlchar::read_screen $screenfile]
    set widths [liberty $libfile $full]

    # trials at and below each width
    set lines [tlchar::circuit $cell $corner $netlist]
    lappend lines "" ".control" "set count = 0" "set delay = 0"
    set runs {}
    foreach {kind name} [dict get $screen widths] {
        lassign [split $name _] from to
        lassign [dict get $widths $kind] slews values
        foreach slew $slews width $values position {1 2 3} {
            set plan [tlchar::trial $cell $kind $slew [split $from ""] [split $to ""]]
            set short [below $kind $slew $width]
            foreach label {at below} x [list $width $short] {
                set id ${kind}_${name}_${position}_$label
                lappend runs [list $id $kind $name $slew $label $x]
                if {$label eq "below" && $short >= $width - 1e-6} {
                    continue
                }
                lappend lines {*}[tlchar::probe_lines $id $plan $vdd $x]
            }
        }
    }
    lappend lines "echo result count transients=\$count" ".endc" ".end" ""
    set folder [file join $char::root build widths $corner $name]
    set results [tlchar::results [char::simulate $folder [join $lines \n]]]

    # report each pair
    set failed 0
    foreach run $runs {
        lassign $run id kind pair slew label x
        lassign [split $pair _] from to
        set where [format "%s %s: CLK %s for %.4f ns after %s then %s, slew %g ns" $full $corner $kind $x $from $to $slew]
        if {![dict exists $results $id]} {
            puts "widths: $where is the CLK ramp, so no shorter pulse is run"
            continue
        }
        foreach key {safe_ok stores} expected {1 0} {
            if {[tlchar::figure $results $id $key] != $expected} {
                fail "$id: the trial's own check $key is [tlchar::figure $results $id $key]"
            }
        }
        set works [expr {int([tlchar::figure $results $id ok])}]
        puts "widths: $where, [expr {$label eq "at" ? "the Liberty's width" : "one search step below it"}]: [expr {$works ? "resolves" : "does not resolve"}]"
        if {$label eq "at" && !$works} {
            set failed 1
        }
    }
    if {$failed} {
        fail "$full does not resolve at a least CLK width of its $corner Liberty"
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 5 || [catch {widths::main {*}$argv} message]} {
        puts stderr [expr {[info exists message] ? $message : "usage: tclsh benches/widths.tcl SPECFILE CORNER CELL SCREEN LIBERTY"}]
        exit 1
    }
}
