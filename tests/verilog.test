# flint12t Verilog model tests

package require tcltest 2
tcltest::configure -verbose {body pass error} {*}$argv
namespace import tcltest::test

# verilog.tcl sets a global here of its own, so source it first
set script [file join [file dirname [file dirname [file normalize [info script]]]] gen verilog.tcl]
source $script
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set specfile [file join $root specs flint12t.cells]
set small [file join $cases verilog_small.lib]
set built_liberty [file join $root build views lib flint12t__tt_025C_1v80.lib]
set built_models [file join $root build views verilog]

# return the path of a case file
proc case {name} {
    return [file join $::cases $name]
}

# read a whole file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# make an empty scratch folder
proc scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base flint12t_verilog_[pid]_[incr ::count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# run the generator, return its status, the files it left and its last line
proc generate {name args} {
    set folder [scratch]
    set command [list [info nameofexecutable] $::script $::specfile $name [file join $folder out x.v] {*}$args]
    set status [catch {exec {*}$command < /dev/null 2>@1} output]
    set left [glob -nocomplain -directory $folder -tails *]
    file delete -force $folder
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status $left [lindex $lines end]]
}

# run the generator, return the model it wrote
proc model {name args} {
    set folder [scratch]
    set output [file join $folder x.v]
    try {
        exec [info nameofexecutable] $::script $::specfile $name $output {*}$args < /dev/null 2>@1
        return [read_text $output]
    } finally {
        file delete -force $folder
    }
}

# Liberty reading, independent of sta

# Return the bodies of the groups of one kind in a Liberty text
proc groups {text kind} {
    set bodies {}
    set start 0
    while {[regexp -indices -start $start "\\m$kind\\s*\\(\[^)\]*\\)\\s*\\\{" $text match]} {
        set open [lindex $match 1]
        set depth 0
        set close ""
        foreach brace [regexp -all -indices -inline -start $open {[{}]} $text] {
            set at [lindex $brace 0]
            incr depth [expr {[string index $text $at] eq "\{" ? 1 : -1}]
            if {$depth == 0} {
                set close $at
                break
            }
        }
        if {$close eq ""} {
            error "liberty: unterminated $kind group"
        }
        lappend bodies [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        set start [expr {$close + 1}]
    }
    return $bodies
}

# Return the body of the one group of a kind with a given label
proc labelled {text kind label} {
    set result {}
    set start 0
    while {[regexp -indices -start $start "\\m$kind\\s*\\(\\s*\"?([regsub -all {\W} $label {\\&}])\"?\\s*\\)\\s*\\\{" $text match]} {
        lappend result [lindex [groups [string range $text [lindex $match 0] end] $kind] 0]
        set start [expr {[lindex $match 1] + 1}]
    }
    if {[llength $result] != 1} {
        error "liberty: [llength $result] $kind groups named $label"
    }
    return [lindex $result 0]
}

# Return the quoted numbers of one attribute as a list of rows
proc rows {body attribute} {
    if {![regexp "\\m$attribute\\s*\\((\[^;\]*)\\)\\s*;" $body -> inside]} {
        error "liberty: no $attribute"
    }
    return [lmap row [regexp -all -inline {"[^"]*"} $inside] {
        lmap value [split [string trim $row \"] ,] { string trim $value }
    }]
}

# Return the entry of one table at the reference indices, after checking
# that its axes there are the reference point
proc entry {timing kind reference} {
    lassign $grid::reference slew_index load_index
    lassign $reference slew load
    set table [lindex [groups $timing $kind] 0]
    if {$table eq ""} {
        error "liberty: no $kind table"
    }
    set slews [lindex [rows $table index_1] 0]
    set loads [lindex [rows $table index_2] 0]
    foreach {axis index wanted} [list $slews $slew_index $slew $loads $load_index $load] {
        set found [lindex $axis $index]
        if {![string is double -strict $found] || abs($found - $wanted) > 1e-9 + 1e-6 * abs($wanted)} {
            error "liberty: $kind index $index is '$found', not the reference $wanted"
        }
    }
    set value [lindex [rows $table values] $slew_index $load_index]
    if {![string is double -strict $value]} {
        error "liberty: $kind has no entry at $slew_index $load_index"
    }
    return $value
}

# Return every arc of the named cells as {cell input output cell_rise cell_fall}
proc liberty_arcs {path names} {
    set text [read_text $path]
    set library [spec::load $::specfile]
    set arcs {}
    foreach name $names {
        set cell [spec::cell $library $name]
        set body [labelled $text cell [dict get $cell cell]]
        foreach {- pin} [regexp -all -inline "\\mpin\\s*\\(\\s*\"?(\\w+)\"?\\s*\\)" $body] {
            foreach timing [groups [labelled $body pin $pin] timing] {
                set reference [grid::reference $cell $pin]
                if {![regexp {related_pin\s*:\s*"?(\w+)"?\s*;} $timing -> input]} {
                    error "liberty: [dict get $cell cell] pin $pin has a timing group without related_pin"
                }
                lappend arcs [list [dict get $cell cell] $input $pin \
                    [entry $timing cell_rise $reference] [entry $timing cell_fall $reference]]
            }
        }
    }
    return $arcs
}

# Return the spec names of the cells in a Liberty file
proc liberty_cells {path} {
    return [lmap {- name} [regexp -all -inline {\mcell\s*\(\s*"?flint12t__(\w+)"?\s*\)} [read_text $path]] { set name }]
}

# Return the path delays of a model as {cell input output rise fall}
proc model_arcs {text} {
    if {![regexp -line {^module (\S+)} $text -> module]} {
        error "model: no module line"
    }
    if {![regexp -line {^`timescale 1ns / 1ps$} $text]} {
        error "model: $module is not in ns"
    }
    set arcs {}
    foreach {- input output rise fall} [regexp -all -inline -line {^\s*\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);$} $text] {
        lappend arcs [list $module $input $output $rise $fall]
    }
    return $arcs
}

# Return whether a model's delay is the table entry in ns to three decimals
# Allow either rounding of an entry within 1 fs of a half picosecond, because
# sta prints six decimals of a single-precision table before the model rounds.
proc agree {delay entry} {
    if {$delay eq [format %.3f $entry]} {
        return 1
    }
    set fraction [expr {fmod(abs($entry) * 1000.0, 1.0)}]
    return [expr {[string is double -strict $delay] && abs($fraction - 0.5) < 1e-3
        && abs($delay - $entry) <= 0.0005 + 1e-6}]
}

# Match model arcs against Liberty arcs
proc match_arcs {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {[lrange $want 0 2] ne [lrange $have 0 2]} {
            return 0
        }
        if {![agree [lindex $have 3] [lindex $want 3]] || ![agree [lindex $have 4] [lindex $want 4]]} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch arcs match_arcs

# specify delays against the case Liberty
set small_cells [liberty_cells $small]
if {[catch {liberty_arcs $small $small_cells} small_arcs]} {
    set small_arcs "cannot read $small: $small_arcs"
}
test small-cells {the case Liberty holds inv_1 and buf_2} -body {
    set small_cells
} -result {inv_1 buf_2}

test small-delays {every arc of every cell in the case Liberty gives its table entries} -body {
    set arcs {}
    foreach name $small_cells {
        lappend arcs {*}[model_arcs [model $name $small]]
    }
    set arcs
} -match arcs -result $small_arcs

test small-swapped-edge {the inverter's rising output takes cell_rise, though its input falls} -body {
    lassign [lindex [model_arcs [model inv_1 $small]] 0] - - - rise fall
    lassign [lindex [liberty_arcs $small inv_1] 0] - - - cell_rise cell_fall
    list [agree $rise $cell_rise] [agree $rise $cell_fall] [agree $fall $cell_fall] [agree $fall $cell_rise]
} -result {1 0 1 0}

test small-model {the inverter's model carries one specify path after its assign} -body {
    lrange [split [model inv_1 $small] \n] 14 20
} -result [list "    assign Y = ~A;" "" \
    "    // rise and fall delays of the typical Liberty at a 0.0531329 ns input slew and a 3.271 fF load" \
    "    specify" "        (A => Y) = (0.075, 0.045);" "    endspecify" ""]

# specify delays against the built Liberty
test built-delays {the built inv_1, buf_2 and clkbuf_4 models give the built Liberty's table entries} -body {
    foreach path [list $built_liberty {*}[lmap name {inv_1 buf_2 clkbuf_4} { file join $built_models flint12t__$name.v }]] {
        if {![file isfile $path]} {
            error "no [file tail $path] under [file dirname $path], run make first"
        }
    }
    set expected [liberty_arcs $built_liberty {inv_1 buf_2 clkbuf_4}]
    set actual {}
    foreach name {inv_1 buf_2 clkbuf_4} {
        lappend actual {*}[model_arcs [read_text [file join $built_models flint12t__$name.v]]]
    }
    list [match_arcs $expected $actual] $expected $actual
} -match glob -result {1 *}

# arguments
test no-liberty {an inverter without the Liberty fails and writes nothing} -body {
    generate inv_1
} -result {1 {} {verilog: flint12t__inv_1 needs the typical-corner Liberty as a fourth argument}}

foreach name {tap_1 fill_1} {
    test $name-no-liberty "$name takes no Liberty and keeps its committed model" -body {
        lrange [split [model $name] \n] 1 end
    } -result [lrange [split [read_text [file join $root verilog flint12t__$name.v]] \n] 1 end]
}

test tap-with-liberty {a Liberty given for the tap is refused} -body {
    generate tap_1 $small
} -result {1 {} {verilog: flint12t__tap_1 has no timing and takes no Liberty}}

# Liberty failures
test liberty-missing {a missing Liberty fails and writes nothing} -body {
    generate inv_1 [case verilog_missing.lib]
} -match glob -result {1 {} {verilog: no Liberty file *verilog_missing.lib}}

test liberty-without-cell {a Liberty without the cell fails and writes nothing} -body {
    generate clkbuf_4 $small
} -match glob -result {1 {} {verilog: sta exited with status 1: * no cell flint12t__clkbuf_4 in *verilog_small.lib}}

test liberty-garbled {a Liberty that sta cannot read fails and writes nothing} -body {
    generate inv_1 [case verilog_garbled.lib]
} -match glob -result {1 {} {verilog: sta exited with status 1: Error: *verilog_garbled.lib line *, syntax error}}

test sta-missing {a machine without sta fails and writes nothing} -setup {
    set folder [scratch]
    set saved $::env(PATH)
    set ::env(PATH) $folder
} -body {
    generate inv_1 $small
} -cleanup {
    set ::env(PATH) $saved
    file delete -force $folder
} -match glob -result {1 {} {verilog: cannot run sta: couldn't execute "sta"*}}

test sta-status {an sta that exits non-zero fails, whatever it printed} -setup {
    set folder [scratch]
    set channel [open [file join $folder sta] w]
    puts $channel "#!/bin/sh\ncat '[case verilog_inv_1.report]'\nexit 3"
    close $channel
    file attributes [file join $folder sta] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
} -body {
    generate inv_1 $small
} -cleanup {
    set ::env(PATH) $saved
    file delete -force $folder
} -match glob -result {1 {} {verilog: sta exited with status 3: *}}

test sta-error-line {an error line fails even where sta exits zero} -setup {
    set folder [scratch]
    set channel [open [file join $folder sta] w]
    puts $channel "#!/bin/sh\necho 'Error: 1234 stub, line 1'\ncat '[case verilog_inv_1.report]'"
    close $channel
    file attributes [file join $folder sta] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
} -body {
    generate inv_1 $small
} -cleanup {
    set ::env(PATH) $saved
    file delete -force $folder
} -result {1 {} {verilog: sta reported Error: 1234 stub, line 1}}

# report parsing
set report [read_text [case verilog_inv_1.report]]
set point {flint12t__inv_1 A Y 0.0531329 0.00355689}

test parse-good {rise comes from the arc into Y ^, though it is printed second} -body {
    verilog::parse $report {*}$point
} -result {0.051764 0.030415}

test parse-garbled-delay {a Delay line that is not a number fails} -body {
    verilog::parse [string map {"Delay = 0.051764" "Delay = 0.05l764"} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__inv_1 A v -> Y ^: cannot read 'Delay = 0.05l764'}

test parse-delay-two-words {a Delay line with a trailing word fails} -body {
    verilog::parse [string map {"Delay = 0.030415" "Delay = 0.030415 ns"} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__inv_1 A ^ -> Y v: cannot read 'Delay = 0.030415 ns'}

test parse-delay-nan {a Delay of nan fails} -body {
    verilog::parse [string map {"Delay = 0.030415" "Delay = nan"} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__inv_1 A ^ -> Y v: cannot read 'Delay = nan'}

test parse-delay-missing {an arc without its Delay line fails} -body {
    verilog::parse [string map {"Delay = 0.051764" ""} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__inv_1 A v -> Y ^ has no Delay line}

test parse-arc-missing {a report without the rising arc fails} -body {
    verilog::parse [string range $report 0 [string first "A v -> Y ^" $report]-1] {*}$point
} -returnCodes error -result {verilog: sta reported no arc from A to Y rising for flint12t__inv_1}

test parse-arc-header-missing {a report whose rising arc lost its header fails} -body {
    verilog::parse [string map {"A v -> Y ^" ""} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__inv_1 A ^ -> Y v has a second Delay line}

test parse-arc-twice {a second arc to the same edge fails} -body {
    verilog::parse [string map {"A v -> Y ^" "A v -> Y v"} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__inv_1 has a second arc to Y falling: 'A v -> Y v'}

test parse-arc-other-pin {an arc to another pin fails} -body {
    verilog::parse [string map {"A v -> Y ^" "A v -> X ^"} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__inv_1 arc 'A v -> X ^' is not from A to Y}

test parse-other-point {a delay read at another load fails} -body {
    verilog::parse $report flint12t__inv_1 A Y 0.0531329 0.00948683
} -returnCodes error -result {verilog: flint12t__inv_1 A ^ -> Y v was read at total_output_net_capacitance 0.003557, not 0.00948683}

test parse-empty {a report without the cell, as after a black box, fails} -body {
    verilog::parse [lindex [split $report \n] 0] {*}$point
} -returnCodes error -result {verilog: sta reported no delays of flint12t__inv_1}

test parse-negative {a negative delay fails} -body {
    verilog::parse [string map {"Delay = 0.030415" "Delay = -0.030415"} $report] {*}$point
} -returnCodes error -result {verilog: flint12t__inv_1 A to Y falling has a negative delay -0.030415 ns}

test number-words {nan, inf and words are not delays} -body {
    lmap text {0.051764 -1.5e-3 .5 nan inf 1e999 0x10 ""} { view::is_number $text }
} -result {1 1 1 0 0 0 0 0}

# reference point
test reference-outside {a reference point outside the grid is refused before the Liberty is read} -setup {
    rename grid::reference saved_reference
    proc grid::reference {cell output} { return {2.0 0.00355689} }
} -body {
    verilog::delays [spec::cell [spec::load $specfile] inv_1] [case verilog_missing.lib]
} -cleanup {
    rename grid::reference {}
    rename saved_reference grid::reference
} -returnCodes error -result {grid: input slew 2.0 ns is outside 0.01 to 1.5 ns}

test reference-load-outside {a reference load past the largest load is refused} -setup {
    rename grid::reference saved_reference
    proc grid::reference {cell output} { return {0.0531329 0.5} }
} -body {
    verilog::delays [spec::cell [spec::load $specfile] inv_1] $small
} -cleanup {
    rename grid::reference {}
    rename saved_reference grid::reference
} -returnCodes error -result {grid: load 0.5 pF is outside 0.0005 to 0.14 pF}

test reference-index-past {reference indices past the grid are refused} -setup {
    set saved $grid::reference
    set grid::reference {2 7}
} -body {
    verilog::delays [spec::cell [spec::load $specfile] inv_1] $small
} -cleanup {
    set grid::reference $saved
} -returnCodes error -result {verilog: flint12t__inv_1 has no reference point on its grid, got slew '0.0304492' and load ''}

# threshold cells
set tl [case verilog_tl.lib]
set tl_text [read_text $tl]
tcltest::testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]

# Return the start and end of the first group that opens with a header at or after start
proc span {text header start} {
    set at [string first $header $text $start]
    if {$at < 0} {
        return ""
    }
    set depth 0
    foreach brace [regexp -all -indices -inline -start $at {[{}]} $text] {
        set index [lindex $brace 0]
        incr depth [expr {[string index $text $index] eq "\{" ? 1 : -1}]
        if {$depth == 0} {
            return [list $at $index]
        }
    }
    error "liberty: $header is not closed"
}

# Return the start and end of one group, found by descending through
# {HEADER PHRASE} steps: at each step the first group inside the one found
# before that opens with HEADER and holds PHRASE
proc locate {text steps} {
    set begin 0
    set end [string length $text]
    foreach step $steps {
        lassign $step header phrase
        set start $begin
        set found ""
        while {[set group [span $text $header $start]] ne "" && [lindex $group 1] <= $end} {
            if {$phrase eq "" || [string first $phrase [string range $text {*}$group]] >= 0} {
                set found $group
                break
            }
            set start [expr {[lindex $group 1] + 1}]
        }
        if {$found eq ""} {
            error "liberty: no $header holding '$phrase'"
        }
        lassign $found begin end
    }
    return [list $begin $end]
}

# Return a Liberty text without one group
proc cut {text steps} {
    return [string replace $text {*}[locate $text $steps]]
}

# Return a Liberty text with the first occurrence of a word in one group replaced
proc garble {text steps word replacement} {
    lassign [locate $text $steps] begin end
    set at [string first $word [string range $text $begin $end]]
    if {$at < 0} {
        error "liberty: no '$word' in the group"
    }
    set at [expr {$begin + $at}]
    return [string replace $text $at [expr {$at + [string length $word] - 1}] $replacement]
}

# write a Liberty text to a scratch file, run generate or model on it
proc on_text {command name text} {
    set folder [scratch]
    set path [file join $folder case.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    try {
        return [$command $name $path]
    } finally {
        file delete -force $folder
    }
}

# Return the specify block of a model, from its comment to endspecify
proc specify_block {text} {
    set lines [split $text \n]
    set first [lsearch -glob $lines "    // slowest clock to output delays*"]
    set last [lsearch -exact $lines "    endspecify"]
    if {$first < 0 || $last < $first} {
        return "no specify block"
    }
    return [lrange $lines $first $last]
}

# Return the CLK to Q path line of a model
proc clock_path {text} {
    return [lsearch -all -inline -glob [split $text \n] "*(posedge CLK => (Q : CLK))*"]
}

test tl-cells {the threshold case Liberty holds tl3_111t2_1 alone} -body {
    liberty_cells $tl
} -result {tl3_111t2_1}

# return the lines of a model without its specify block and the comments and blank line around it
proc untimed {text} {
    set lines [split $text \n]
    set first [lsearch -glob $lines "    // slowest clock to output delays*"]
    set last [lsearch -exact $lines "    endspecify"]
    if {$first < 0 || $last < $first} {
        return $lines
    }
    return [lreplace $lines $first [expr {$last + 1}]]
}

foreach name {tl3_111t2_1 tl3_211t3_1 tl5_22111t4_1 tl5_22111t4_2} {
    test $name-untimed "$name without a Liberty keeps its committed model, less any specify block" -body {
        lrange [split [model $name] \n] 1 end
    } -result [lrange [untimed [read_text [file join $root verilog flint12t__$name.v]]] 1 end]
}

test tl-first-line {the first line names the command, the spec and the Liberty} -body {
    lindex [split [model tl3_111t2_1 $tl] \n] 0
} -result "// written by tclsh gen/verilog.tcl from $specfile and $tl"

test tl-model {the specify block holds the slowest delays at the reference point, then setup, hold and widths at its clock slew} -body {
    specify_block [model tl3_111t2_1 $tl]
} -result [list \
    "    // slowest clock to output delays of the typical Liberty at a 0.122474 ns clock slew and a 3.271 fF load" \
    "    // setup, hold and least pulse widths at the same clock slew" \
    "    specify" \
    "        (posedge CLK => (Q : CLK)) = (0.312, 0.293);" \
    "        \$setuphold(posedge CLK, posedge A, -0.189, 0.273);" \
    "        \$setuphold(posedge CLK, negedge A, 0.051, 0.161);" \
    "        \$setuphold(posedge CLK, posedge B, -0.111, 0.214);" \
    "        \$setuphold(posedge CLK, negedge B, 0.069, 0.144);" \
    "        \$setuphold(posedge CLK, posedge C, -0.039, 0.191);" \
    "        \$setuphold(posedge CLK, negedge C, 0.091, 0.121);" \
    "        \$width(posedge CLK, 0.205);" \
    "        \$width(negedge CLK, 0.245);" \
    "    endspecify"]

test tl-negative-setup {a negative setup stays signed in $setuphold, interpolated at the clock slew} -body {
    set lines [split [model tl3_111t2_1 $tl] \n]
    set line [lsearch -inline -glob $lines "*\$setuphold(posedge CLK, posedge A,*"]
    set fraction [expr {(0.122474 - 0.01) / (0.5 - 0.01)}]
    list $line [format %.3f [expr {-0.2 + $fraction * (-0.151 + 0.2)}]]
} -result {{        $setuphold(posedge CLK, posedge A, -0.189, 0.273);} -0.189}

test tl-no-setup-hold {the model uses neither $setup nor $hold} -body {
    regexp {\$(setup|hold)\s*\(} [model tl3_111t2_1 $tl]
} -result 0

test tl-slowest-rise-first-fall-second {the slower arc at the reference point wins, whichever is listed first, though the other is slower at heavy loads} -body {
    clock_path [model tl3_111t2_1 $tl]
} -result {{        (posedge CLK => (Q : CLK)) = (0.312, 0.293);}}

test tl-slowest-rise-second-fall-first {with the arcs' reference entries swapped, the slower arc still wins} -body {
    clock_path [on_text model tl3_111t2_1 [string map {
        0.3120000000 0.2870000000 0.2870000000 0.3120000000
        0.2650000000 0.2930000000 0.2930000000 0.2650000000} $tl_text]]
} -result {{        (posedge CLK => (Q : CLK)) = (0.312, 0.293);}}

test tl-compiles {the written model compiles in Icarus Verilog with specify blocks} -constraints iverilog -setup {
    set folder [scratch]
} -body {
    set output [file join $folder tl.v]
    exec [info nameofexecutable] $script $specfile tl3_111t2_1 $output $tl < /dev/null
    exec iverilog -gspecify -DUSE_POWER_PINS -o [file join $folder tl.vvp] $output 2>@1
    file exists [file join $folder tl.vvp]
} -cleanup {
    file delete -force $folder
} -result 1

# threshold cell failures
test tl-liberty-missing {a missing Liberty fails and writes nothing} -body {
    generate tl3_111t2_1 [case verilog_missing.lib]
} -match glob -result {1 {} {verilog: no Liberty file *verilog_missing.lib}}

test tl-without-cell {a Liberty without the threshold cell fails and writes nothing} -body {
    generate tl3_211t3_1 $tl
} -match glob -result {1 {} {verilog: no cell flint12t__tl3_211t3_1 in *verilog_tl.lib}}

test tl-combinational-liberty {the combinational case Liberty, which has no threshold cell, fails} -body {
    generate tl3_111t2_1 $small
} -match glob -result {1 {} {verilog: no cell flint12t__tl3_111t2_1 in *verilog_small.lib}}

test tl-without-setup {a missing setup_rising group fails and writes nothing} -body {
    on_text generate tl3_111t2_1 [cut $tl_text {{{pin ("B")} {}} {{timing ()} setup_rising}}]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 pin B has no setup_rising timing from CLK}}

test tl-without-hold {a missing hold_rising group fails and writes nothing} -body {
    on_text generate tl3_111t2_1 [cut $tl_text {{{pin ("C")} {}} {{timing ()} hold_rising}}]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 pin C has no hold_rising timing from CLK}}

test tl-without-fall-constraint {a setup without its fall_constraint fails} -body {
    on_text generate tl3_111t2_1 [cut $tl_text {{{pin ("A")} {}} {{timing ()} setup_rising} {fall_constraint {}}}]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 pin A setup_rising has no fall_constraint}}

test tl-without-width {a missing min_pulse_width group fails and writes nothing} -body {
    on_text generate tl3_111t2_1 [cut $tl_text {{{pin ("CLK")} {}} {{timing ()} min_pulse_width}}]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 pin CLK has no min_pulse_width timing}}

test tl-without-fall-arcs {a Liberty without a falling CLK to Q arc fails} -body {
    set text [cut $tl_text {{{pin ("Q")} {}} {{timing ()} cell_fall}}]
    on_text generate tl3_111t2_1 [cut $text {{{pin ("Q")} {}} {{timing ()} cell_fall}}]
} -match glob -result {1 {} {verilog: flint12t__tl3_111t2_1 in * has no rising_edge arc from CLK to Q with a cell_fall}}

test tl-garbled-setup {a garbled number in a setup table fails and writes nothing} -body {
    on_text generate tl3_111t2_1 [garble $tl_text {{{pin ("A")} {}} {{timing ()} setup_rising}} -0.1510000000 -0.15l0000000]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 pin A setup_rising rise_constraint values: '-0.15l0000000' is not a number}}

test tl-garbled-delay {a garbled delay away from the reference point fails too} -body {
    on_text generate tl3_111t2_1 [garble $tl_text {{{pin ("Q")} {}} {{timing ()} A&!B&C}} 0.2366313800 0.23663I3800]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 CLK to Q rising_edge arc when A&!B&C cell_rise values: '0.23663I3800' is not a number}}

test tl-garbled-width {a garbled pulse width fails} -body {
    on_text generate tl3_111t2_1 [garble $tl_text {{{pin ("CLK")} {}} {{timing ()} min_pulse_width}} 0.2900000000 0.29.0000000]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 pin CLK min_pulse_width rise_constraint values: '0.29.0000000' is not a number}}

test tl-garbled-index {a garbled clock slew index fails} -body {
    on_text generate tl3_111t2_1 [garble $tl_text {{{pin ("B")} {}} {{timing ()} hold_rising}} 0.5000000000 0.5000000000e]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 pin B hold_rising fall_constraint index_1: '0.5000000000e' is not a number}}

test tl-short-row {a constraint table with a value missing fails} -body {
    on_text generate tl3_111t2_1 [garble $tl_text {{{pin ("C")} {}} {{timing ()} setup_rising}} {, 0.2300000000} {}]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 pin C setup_rising fall_constraint has a row of 2 values, not 3}}

test tl-unclosed {a library group that is not closed fails} -body {
    on_text generate tl3_111t2_1 [string range $tl_text 0 [string last "\}" $tl_text]-1]
} -match glob -result {1 {} {verilog: *: the group 'library (flint12t__verilog_tl)' is not closed}}

test tl-time-unit {a Liberty in ps fails, since the model is in ns} -body {
    on_text generate tl3_111t2_1 [string map {{time_unit : "1ns"} {time_unit : "1ps"}} $tl_text]
} -match glob -result {1 {} {verilog: * has a time_unit of 1ps, not 1ns}}

test tl-template-axes {a constraint template over another variable fails} -body {
    on_text generate tl3_111t2_1 [string map {{variable_1 : "related_pin_transition"} {variable_1 : "constrained_pin_transition"}} $tl_text]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 pin A setup_rising rise_constraint: template constraint_3_0_1 is over constrained_pin_transition, not related_pin_transition}}

test tl-clock-slew-outside {a reference clock slew outside the constraint index fails} -body {
    on_text generate tl3_111t2_1 [string map {{"0.0100000000, 0.5000000000} {"0.2000000000, 0.5000000000}} $tl_text]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 pin A setup_rising rise_constraint: 0.122474 lies outside its index 0.2 to 1.5}}

test tl-reference-disagrees {arcs read at different reference points fail} -body {
    on_text generate tl3_111t2_1 [garble $tl_text {{{pin ("Q")} {}} {{timing ()} !A&B&!C}} 0.0032710700 0.0032800000]
} -result {1 {} {verilog: flint12t__tl3_111t2_1 CLK to Q rising_edge arc when !A&B&!C cell_fall has the reference load 0.00328, where another arc has 0.00327107}}

# keep the count of failures, because cleanupTests clears it
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
