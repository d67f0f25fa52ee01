# flint12t Verilog models

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here devices.tcl]
source [file join $here view.tcl]
source [file join $here .. char grid.tcl]

namespace eval verilog {
    variable root [file dirname $::here]

    # kinds whose model carries the Liberty delays
    variable timed {inv buf clkbuf}

    # kinds whose model carries the Liberty clock timing when a Liberty is given
    variable clocked {tl}

    # decimals of the specify delays, in the timescale's ns
    variable decimals 3
}

# Return the functional model of one cell, with a specify block when timing
# is given: {input output rise fall} of a timed cell, or the clock_timing
# dict of a threshold cell
proc verilog::text {cell specfile {timing {}} {liberty {}}} {
    variable decimals
    variable clocked
    set module [dict get $cell cell]
    set signals {}
    set supplies {}
    foreach port [devices::ports $cell] {
        lassign $port pin direction
        if {$pin in $flint12t::supplies} {
            lappend supplies "    inout  $pin"
        } else {
            lappend signals "    [format %-6s $direction] $pin"
        }
    }
    switch [dict get $cell kind] {
        inv     { set body "    assign Y = ~A;" }
        buf     { set body "    assign X = A;" }
        clkbuf  { set body "    // balanced for equal rise and fall delay at an 80 fF load (clkbuf_balance row)\n    assign X = A;" }
        tl      { set body [threshold_body $cell] }
        tap     { set body "    // ties the n-well to VPWR and the substrate to VGND" }
        fill    { set body "    // n-well, rails and implants only" }
        default { error "verilog: no model for kind [dict get $cell kind] yet ($module)" }
    }

    # add the path delays
    if {[llength $timing] > 0 && [dict get $cell kind] in $clocked} {
        append body "\n\n[clock_specify $timing]"
    } elseif {[llength $timing] > 0} {
        lassign $timing input output rise fall
        lassign [grid::reference $cell $output] slew load
        set pair [format "%.${decimals}f, %.${decimals}f" $rise $fall]
        set where [format "at a %g ns input slew and a %.4g fF load" $slew [expr {$load * 1000.0}]]
        append body "\n\n    // rise and fall delays of the typical Liberty $where\n    specify\n        ($input => $output) = ($pair);\n    endspecify"
    }

    set sources [expr {$liberty eq "" ? $specfile : "$specfile and $liberty"}]
    set lines [list "// written by tclsh gen/verilog.tcl from $sources" \
        "`timescale 1ns / 1ps" "" "module $module ("]

    # supplies first, so neither port list ends in a comma
    set ports {}
    if {[llength $supplies] > 0} {
        set tail [expr {[llength $signals] > 0 ? "," : ""}]
        lappend ports "`ifdef USE_POWER_PINS" "[join $supplies ",\n"]$tail" "`endif"
    }
    if {[llength $signals] > 0} {
        lappend ports [join $signals ",\n"]
    }
    set ports [join $ports \n]
    lappend lines $ports ");" "" $body "" "endmodule" ""
    return [join $lines \n]
}

# Return the body of a threshold cell's model: Q takes sum >= T at the rising clock edge
proc verilog::threshold_body {cell} {
    set terms {}
    foreach weight [dict get $cell weights] pin [lrange $devices::inputs 0 [llength [dict get $cell weights]]-1] {
        lappend terms [expr {$weight == 1 ? $pin : "$weight * $pin"}]
    }
    set sum [join $terms " + "]
    return [join [list "    reg state;" "" \
        "    always @(posedge CLK)" \
        "        state <= ($sum) >= [dict get $cell threshold];" "" \
        "    assign Q = state;"] \n]
}

# Return the input and output pin of a timed cell
proc verilog::pins {cell} {
    set input ""
    set output ""
    foreach port [devices::ports $cell] {
        lassign $port pin direction
        switch $direction {
            input  { set input $pin }
            output { set output $pin }
        }
    }
    return [list $input $output]
}

# Return the netlist of one instance u1 of a cell
proc verilog::netlist {module input output} {
    return [join [list "module probe ($input, $output);" "    input $input;" "    output $output;" \
        "    $module u1 (.${input}($input), .${output}($output));" "endmodule" ""] \n]
}

# Return the sta script that prints the delay calculation of u1 at one point
proc verilog::script {liberty netlist module input output slew load} {
    set lines [list [list read_liberty $liberty]]

    # refuse a missing cell here, because link_design would make it a black box
    lappend lines "if \{\[llength \[get_lib_cells -quiet [list $module]\]\] == 0\} \{" \
        "    error [list "no cell $module in $liberty"]" "\}"

    lappend lines [list read_verilog $netlist] "link_design probe" \
        "set_input_transition $slew \[get_ports $input\]" \
        "set_load $load \[get_nets $output\]" \
        "report_dcalc -from u1/$input -to u1/$output -digits 6" ""
    return [join $lines \n]
}

# Run sta on a script, return what it printed
proc verilog::run {script} {
    if {[catch {exec sta -no_init -exit $script 2>@1} report options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set errors [lsearch -all -inline -regexp [split $report \n] {^Error}]
            if {[llength $errors] == 0} {
                set errors [lrange [split [string trim $report] \n] end-2 end]
            }
            error "verilog: sta exited with status [lindex $code 2]: [join $errors {; }]"
        }
        error "verilog: cannot run sta: $report"
    }

    # refuse an error that did not stop sta, and pass its warnings on
    set lines [split $report \n]
    set errors [lsearch -all -inline -regexp $lines {^Error}]
    if {[llength $errors] > 0} {
        error "verilog: sta reported [join $errors {; }]"
    }
    foreach warning [lsearch -all -inline -regexp $lines {^Warning}] {
        puts "verilog: sta: $warning"
    }
    return $report
}

# Return the delay and slew of both output edges from a report_dcalc report,
# as {cell_rise D rise_transition S cell_fall D fall_transition S}
# Each arc header such as "A v -> Y ^" is followed by its delay block and
# Delay line, then its slew block and Slew line, each block showing the
# two axis values it was read at.
proc verilog::read_report {report module input output slew load} {
    set arcs {}
    set arc ""
    set cell ""
    foreach line [split $report \n] {
        set line [string trim $line]

        # note the cell
        if {[regexp {^Cell:\s*(\S+)$} $line -> cell]} {
            continue
        }

        # start an arc
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from - to edge]} {
            if {$from ne $input || $to ne $output} {
                error "verilog: $module arc '$line' is not from $input to $output"
            }
            set arc [expr {$edge eq "^" ? "rise" : "fall"}]
            if {[dict exists $arcs $arc]} {
                error "verilog: $module has a second arc to $output [dict get {rise rising fall falling} $arc]: '$line'"
            }
            dict set arcs $arc header $line
            continue
        }
        if {$arc eq ""} {
            continue
        }
        set header [dict get $arcs $arc header]

        # check the point of each block
        if {[regexp {^[-|\s]*(input_net_transition|total_output_net_capacitance)\s*=\s*(.*)$} $line -> axis value]} {
            set wanted [expr {$axis eq "input_net_transition" ? $slew : $load}]
            if {![view::is_number $value]} {
                error "verilog: $module $header: cannot read '$line'"
            }
            if {abs($value - $wanted) > 1e-6 + 1e-6 * abs($wanted)} {
                error "verilog: $module $header was read at $axis $value, not $wanted"
            }
            continue
        }

        # read the delay and the slew
        if {[regexp {^(Delay|Slew)\s*=} $line -> label]} {
            if {![regexp {^(?:Delay|Slew)\s*=\s*(\S+)$} $line -> value] || ![view::is_number $value]} {
                error "verilog: $module $header: cannot read '$line'"
            }
            if {[dict exists $arcs $arc $label]} {
                error "verilog: $module $header has a second $label line"
            }
            dict set arcs $arc $label [expr {double($value)}]
        }
    }

    # require one delay and one slew for each output edge
    if {$cell ne $module} {
        error "verilog: sta reported no delays of $module"
    }
    set result {}
    foreach edge {rise fall} {
        if {![dict exists $arcs $edge]} {
            error "verilog: sta reported no arc from $input to $output [dict get {rise rising fall falling} $edge] for $module"
        }
        foreach {label table} [list Delay cell_$edge Slew ${edge}_transition] {
            if {![dict exists $arcs $edge $label]} {
                error "verilog: $module [dict get $arcs $edge header] has no $label line"
            }
            dict set result $table [dict get $arcs $edge $label]
        }
    }
    return $result
}

# Return {rise fall} delays from a report_dcalc report of one arc pair
proc verilog::parse {report module input output slew load} {
    set tables [read_report $report $module $input $output $slew $load]
    set result {}
    foreach edge {rise fall} {
        set delay [dict get $tables cell_$edge]
        if {$delay < 0} {
            error "verilog: $module $input to $output [dict get {rise rising fall falling} $edge] has a negative delay $delay ns"
        }
        lappend result $delay
    }
    return $result
}

# Return {input output rise fall} of a timed cell at its reference point
proc verilog::delays {cell liberty} {
    variable root
    set module [dict get $cell cell]
    lassign [pins $cell] input output

    # check the reference point before reading
    lassign [grid::reference $cell $output] slew load
    if {![view::is_number $slew] || ![view::is_number $load]} {
        error "verilog: $module has no reference point on its grid, got slew '$slew' and load '$load'"
    }
    grid::check $slew $load [grid::loads $cell $output]

    # check the Liberty
    set liberty [file normalize $liberty]
    if {![file isfile $liberty]} {
        error "verilog: no Liberty file $liberty"
    }

    # write the probe and run sta
    set folder [file join $root build verilog [dict get $cell name] run[pid]]
    file delete -force $folder
    file mkdir $folder
    try {
        set netlist [file join $folder probe.v]
        set script [file join $folder dcalc.tcl]
        view::write [netlist $module $input $output] $netlist
        view::write [script $liberty $netlist $module $input $output $slew $load] $script
        set report [run $script]
    } finally {
        file delete -force $folder
    }

    lassign [parse $report $module $input $output $slew $load] rise fall
    puts "verilog: $module $input to $output read at $slew ns and $load pF from $liberty"
    return [list $input $output $rise $fall]
}

# Liberty reading for the threshold cells
# The clocked cells' tables are read from the Liberty text, not through sta,
# because report_dcalc prints neither a pulse width limit nor an arc's when,
# and sta only warns of a number that it cannot read.

# Return the text of a Liberty file without comments and line continuations
proc verilog::liberty_text {liberty} {
    if {![file isfile $liberty]} {
        error "verilog: no Liberty file $liberty"
    }
    set channel [open $liberty r]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\[ \t\r]*\n} $text " " text
    return $text
}

# Return one statement of a group as {simple NAME VALUE} or {complex NAME ARGUMENTS}
proc verilog::statement {text where} {
    set text [string trim $text]
    if {$text eq ""} {
        return {}
    }
    if {[regexp {^(\w+)\s*:\s*(.*)$} $text -> name value]} {
        return [list [list simple $name [string trim [string trim $value] \"]]]
    }
    if {[regexp {^(\w+)\s*\((.*)\)$} $text -> name arguments]} {
        return [list [list complex $name $arguments]]
    }
    error "verilog: $where: cannot read '$text'"
}

# Return the statements directly inside a group body, each as
# {group KIND LABEL BODY}, {simple NAME VALUE} or {complex NAME ARGUMENTS}
proc verilog::members {text where} {
    set members {}
    set depth 0
    set from 0
    foreach mark [regexp -all -indices -inline {"[^"]*"|[{};]} $text] {
        set at [lindex $mark 0]
        switch -- [string index $text $at] {
            "\"" {
                continue
            }
            "\{" {
                if {$depth == 0} {
                    set header [string trim [string range $text $from $at-1]]
                    if {![regexp {^(\w+)\s*\(([^()]*)\)$} $header -> kind label]} {
                        error "verilog: $where: cannot read the group '$header'"
                    }
                    set label [string trim [string trim $label] \"]
                    set open $at
                }
                incr depth
            }
            "\}" {
                incr depth -1
                if {$depth < 0} {
                    error "verilog: $where: a '\}' closes no group"
                }
                if {$depth == 0} {
                    lappend members [list group $kind $label [string range $text $open+1 $at-1]]
                    set from [expr {$at + 1}]
                }
            }
            ";" {
                if {$depth == 0} {
                    lappend members {*}[statement [string range $text $from $at-1] $where]
                    set from [expr {$at + 1}]
                }
            }
        }
    }
    if {$depth > 0} {
        error "verilog: $where: the group '$kind ($label)' is not closed"
    }
    set rest [string trim [string range $text $from end]]
    if {$rest ne ""} {
        error "verilog: $where: cannot read '$rest'"
    }
    return $members
}

# Return the bodies of the groups of one kind, of one label when given
proc verilog::bodies {members kind {label ""}} {
    set result {}
    foreach member $members {
        lassign $member type found name body
        if {$type eq "group" && $found eq $kind && ($label eq "" || $name eq $label)} {
            lappend result $body
        }
    }
    return $result
}

# Return the values of one attribute, simple or complex
proc verilog::values {members name} {
    set result {}
    foreach member $members {
        lassign $member type found value
        if {$type in {simple complex} && $found eq $name} {
            lappend result $value
        }
    }
    return $result
}

# Return the one value of an attribute
proc verilog::value {members name where} {
    set found [values $members $name]
    if {[llength $found] != 1} {
        error "verilog: $where has [expr {[llength $found] == 0 ? "no" : [llength $found]}] $name"
    }
    return [lindex $found 0]
}

# Return the quoted rows of numbers of a complex attribute such as values
proc verilog::rows {arguments where} {
    if {[string trim [string map {, ""} [regsub -all {"[^"]*"} $arguments ""]]] ne ""} {
        error "verilog: $where: cannot read '[string trim $arguments]'"
    }
    set result {}
    foreach {- row} [regexp -all -inline {"([^"]*)"} $arguments] {
        set numbers {}
        foreach number [split $row ,] {
            set number [string trim $number]
            if {![view::is_number $number]} {
                error "verilog: $where: '$number' is not a number"
            }
            lappend numbers [expr {double($number)}]
        }
        lappend result $numbers
    }
    if {[llength $result] == 0} {
        error "verilog: $where holds no numbers"
    }
    return $result
}

# Return the axes of the table templates of a library as {NAME {VARIABLE INDEX} ...}
proc verilog::templates {library where} {
    set result {}
    foreach member $library {
        lassign $member type kind name body
        if {$type ne "group" || $kind ni {lu_table_template power_lut_template}} {
            continue
        }
        set template [members $body "$where template $name"]
        set axes {}
        foreach number {1 2 3} {
            set variable [values $template variable_$number]
            if {[llength $variable] == 0} {
                break
            }
            set index [values $template index_$number]
            lappend axes [lindex $variable 0] [expr {[llength $index] > 0 ? [lindex $index 0] : ""}]
        }
        dict set result $name $axes
    }
    return $result
}

# Return a table of a timing group as {index_1 index_2 values}, after checking
# that its template's axes are the variables given
proc verilog::table {timing kind variables templates where} {
    set found {}
    foreach member $timing {
        lassign $member type name label body
        if {$type eq "group" && $name eq $kind} {
            lappend found [list $label $body]
        }
    }
    if {[llength $found] != 1} {
        error "verilog: $where has [expr {[llength $found] == 0 ? "no" : [llength $found]}] $kind"
    }
    lassign [lindex $found 0] template body
    set where "$where $kind"
    if {![dict exists $templates $template]} {
        error "verilog: $where: no template $template in the library"
    }
    set axes [dict get $templates $template]
    if {[dict keys $axes] ne $variables} {
        error "verilog: $where: template $template is over [join [dict keys $axes] {, }], not [join $variables {, }]"
    }

    # read each index from the table, else from its template
    set table [members $body $where]
    set indices {}
    set number 0
    foreach {variable index} $axes {
        incr number
        set given [values $table index_$number]
        if {[llength $given] > 1} {
            error "verilog: $where has [llength $given] index_$number"
        }
        set text [expr {[llength $given] == 1 ? [lindex $given 0] : $index}]
        if {$text eq ""} {
            error "verilog: $where has no index_$number"
        }
        set points [rows $text "$where index_$number"]
        if {[llength $points] != 1} {
            error "verilog: $where index_$number has [llength $points] rows"
        }
        set points [lindex $points 0]
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
            if {$high <= $low} {
                error "verilog: $where index_$number does not rise at $high"
            }
        }
        lappend indices $points
    }
    lappend indices {}

    # one row for one axis, else one row a point of index_1
    set values [rows [value $table values $where] "$where values"]
    lassign $indices first second
    set shape [expr {[llength $second] > 0 ? [list [llength $first] [llength $second]] : [list 1 [llength $first]]}]
    if {[llength $values] != [lindex $shape 0]} {
        error "verilog: $where has [llength $values] rows of values, not [lindex $shape 0]"
    }
    foreach row $values {
        if {[llength $row] != [lindex $shape 1]} {
            error "verilog: $where has a row of [llength $row] values, not [lindex $shape 1]"
        }
    }
    return [list $first $second $values]
}

# Return a one-axis table's value at a point inside its index, linearly interpolated
proc verilog::interpolate {table at where} {
    lassign $table index - values
    set values [lindex $values 0]
    set tolerance [expr {1e-9 + 1e-6 * abs($at)}]
    if {$at < [lindex $index 0] - $tolerance || $at > [lindex $index end] + $tolerance} {
        error "verilog: $where: $at lies outside its index [lindex $index 0] to [lindex $index end]"
    }
    set last [expr {[llength $index] - 1}]
    for {set low 0} {$low < $last - 1 && $at > [lindex $index $low+1]} {incr low} {}
    set high [expr {min($low + 1, $last)}]
    if {$high == $low} {
        return [lindex $values $low]
    }
    set left [lindex $index $low]
    set right [lindex $index $high]
    set fraction [expr {max(0.0, min(1.0, ($at - $left) / ($right - $left)))}]
    return [expr {[lindex $values $low] + $fraction * ([lindex $values $high] - [lindex $values $low])}]
}

# Return the timing groups of a pin with the timing type given, from the
# clock when one is given
proc verilog::timings {pin type clock where} {
    set result {}
    foreach body [bodies $pin timing] {
        set timing [members $body "$where timing"]
        if {[values $timing timing_type] ne [list $type]} {
            continue
        }
        if {$clock ne "" && [values $timing related_pin] ne [list $clock]} {
            continue
        }
        lappend result $timing
    }
    return $result
}

# Return the one timing group of a pin with the timing type given
proc verilog::timing {pin type clock where} {
    set found [timings $pin $type $clock $where]
    set from [expr {$clock eq "" ? "" : " from $clock"}]
    if {[llength $found] != 1} {
        error "verilog: $where has [expr {[llength $found] == 0 ? "no" : [llength $found]}] $type timing$from"
    }
    return [lindex $found 0]
}

# Return the clock timing of a threshold cell read from a Liberty file, as a
# dict of clock, output, slew (ns), load (pF), rise and fall (the slowest
# delays, ns), high and low (least pulse widths, ns) and limits
# {PIN {posedge {setup S hold H} negedge {setup S hold H}} ...} in ns
proc verilog::clock_timing {cell liberty} {
    set module [dict get $cell cell]
    lassign $grid::reference slew_index load_index

    # pins
    set inputs {}
    set clock ""
    set output ""
    foreach port [devices::ports $cell] {
        lassign $port pin direction use
        switch -- $direction/$use {
            input/signal  { lappend inputs $pin }
            input/clock   { set clock $pin }
            output/signal { set output $pin }
        }
    }

    # library, units and templates
    set text [liberty_text $liberty]
    set bodies [bodies [members $text $liberty] library]
    if {[llength $bodies] != 1} {
        error "verilog: $liberty holds [llength $bodies] library groups, not one"
    }
    set library [members [lindex $bodies 0] $liberty]
    set unit [value $library time_unit $liberty]
    if {$unit ne "1ns"} {
        error "verilog: $liberty has a time_unit of $unit, not 1ns"
    }
    set unit [string map {\" "" " " ""} [value $library capacitive_load_unit $liberty]]
    if {![regexp -nocase {^([^,]+),pf$} $unit -> scale] || ![view::is_number $scale] || $scale != 1} {
        error "verilog: $liberty has a capacitive_load_unit of ($unit), not (1, pf)"
    }
    set templates [templates $library $liberty]

    # cell
    set bodies [bodies $library cell $module]
    if {[llength $bodies] == 0} {
        error "verilog: no cell $module in $liberty"
    }
    if {[llength $bodies] > 1} {
        error "verilog: $liberty holds $module [llength $bodies] times"
    }
    set body [members [lindex $bodies 0] "$module in $liberty"]
    set pins {}
    foreach pin [list {*}$inputs $clock $output] {
        set found [bodies $body pin $pin]
        if {[llength $found] != 1} {
            error "verilog: $module in $liberty has [expr {[llength $found] == 0 ? "no" : [llength $found]}] pin $pin"
        }
        dict set pins $pin [members [lindex $found 0] "$module pin $pin"]
    }

    # slowest delay of each output edge at the reference point
    set delay {}
    set arcs [timings [dict get $pins $output] rising_edge $clock "$module pin $output"]
    foreach timing $arcs {
        set kinds {}
        foreach kind {cell_rise cell_fall} {
            if {[llength [bodies $timing $kind]] > 0} {
                lappend kinds $kind
            }
        }
        set when [values $timing when]
        set where "$module $clock to $output rising_edge arc[expr {[llength $when] > 0 ? " when [lindex $when 0]" : ""}]"
        if {[llength $kinds] == 0} {
            error "verilog: $where has neither cell_rise nor cell_fall"
        }
        foreach kind $kinds {
            lassign [table $timing $kind {input_net_transition total_output_net_capacitance} $templates $where] slews loads values
            if {$slew_index >= [llength $slews] || $load_index >= [llength $loads]} {
                error "verilog: $where $kind has no entry at the reference indices $slew_index and $load_index"
            }
            set point [list [lindex $slews $slew_index] [lindex $loads $load_index]]
            if {![info exists reference_point]} {
                set reference_point $point
            }
            foreach found $point wanted $reference_point axis {slew load} {
                if {abs($found - $wanted) > 1e-9 + 1e-6 * abs($wanted)} {
                    error "verilog: $where $kind has the reference $axis $found, where another arc has $wanted"
                }
            }
            set entry [lindex $values $slew_index $load_index]
            if {$entry < 0} {
                error "verilog: $where $kind has a negative delay $entry ns"
            }
            set edge [string range $kind 5 end]
            if {![dict exists $delay $edge] || $entry > [dict get $delay $edge]} {
                dict set delay $edge $entry
            }
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $delay $edge]} {
            error "verilog: $module in $liberty has no rising_edge arc from $clock to $output with a cell_$edge"
        }
    }
    lassign $reference_point slew load

    # setup and hold of each input at the reference slew
    set limits {}
    foreach pin $inputs {
        foreach type {setup_rising hold_rising} limit {setup hold} {
            set where "$module pin $pin $type"
            set timing [timing [dict get $pins $pin] $type $clock "$module pin $pin"]
            foreach kind {rise_constraint fall_constraint} edge {posedge negedge} {
                set table [table $timing $kind related_pin_transition $templates $where]
                dict set limits $pin $edge $limit [interpolate $table $slew "$where $kind"]
            }
        }
    }

    # least pulse widths at the reference slew
    set timing [timing [dict get $pins $clock] min_pulse_width "" "$module pin $clock"]
    set widths {}
    foreach kind {rise_constraint fall_constraint} level {high low} {
        set where "$module pin $clock min_pulse_width $kind"
        set width [interpolate [table $timing $kind related_pin_transition $templates "$module pin $clock min_pulse_width"] $slew $where]
        if {$width <= 0} {
            error "verilog: $where is $width ns, not a width"
        }
        dict set widths $level $width
    }

    puts "verilog: $module $clock to $output read at $slew ns and $load pF from $liberty, slowest of [llength $arcs] arcs"
    return [dict create clock $clock output $output slew $slew load $load \
        rise [dict get $delay rise] fall [dict get $delay fall] \
        high [dict get $widths high] low [dict get $widths low] limits $limits]
}

# Return a time in ns to the model's decimals, without a sign on zero
proc verilog::nanoseconds {value} {
    variable decimals
    set text [format %.${decimals}f $value]
    return [expr {[regexp {^-[0.]+$} $text] ? [string range $text 1 end] : $text}]
}

# Return the specify block of a threshold cell from its clock timing
# The path takes the kit's edge form, as in its dfxtp models; Icarus applies
# it by the edge of Q, and signoff reads it as a CLK to Q path. The limits
# use $setuphold, because $setup and $hold take no negative limit and the
# clock buffer's delay often makes setup negative.
proc verilog::clock_specify {timing} {
    foreach key {clock output slew load rise fall high low limits} {
        set $key [dict get $timing $key]
    }
    set lines [list \
        [format "    // slowest clock to output delays of the typical Liberty at a %g ns clock slew and a %.4g fF load" $slew [expr {$load * 1000.0}]] \
        "    // setup, hold and least pulse widths at the same clock slew" \
        "    specify" \
        "        (posedge $clock => ($output : $clock)) = ([nanoseconds $rise], [nanoseconds $fall]);"]
    dict for {pin edges} $limits {
        foreach edge {posedge negedge} {
            set setup [dict get $edges $edge setup]
            set hold [dict get $edges $edge hold]
            lappend lines "        \$setuphold(posedge $clock, $edge $pin, [nanoseconds $setup], [nanoseconds $hold]);"
        }
    }
    lappend lines "        \$width(posedge $clock, [nanoseconds $high]);" "        \$width(negedge $clock, [nanoseconds $low]);" "    endspecify"
    return [join $lines \n]
}

# Run as a script: SPECFILE CELL OUTPUT, and LIBERTY for a timed cell
# A threshold cell without a Liberty keeps its untimed model, since the
# schematic-only cells have no Liberty to give.
proc verilog::main {arguments} {
    variable timed
    variable clocked
    if {[catch {
        if {[llength $arguments] < 3 || [llength $arguments] > 4} {
            error "verilog: usage: tclsh gen/verilog.tcl SPECFILE CELL OUTPUT \[LIBERTY\]"
        }
        lassign $arguments specfile name output liberty
        set cell [spec::cell [spec::load $specfile] $name]
        if {[dict get $cell kind] in $timed} {
            if {[llength $arguments] < 4} {
                error "verilog: [dict get $cell cell] needs the typical-corner Liberty as a fourth argument"
            }
            set text [text $cell $specfile [delays $cell $liberty] $liberty]
        } elseif {[dict get $cell kind] in $clocked && [llength $arguments] == 4} {
            set text [text $cell $specfile [clock_timing $cell $liberty] $liberty]
        } else {
            set text [text $cell $specfile]
            if {[llength $arguments] == 4} {
                error "verilog: [dict get $cell cell] has no timing and takes no Liberty"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    view::write $text $output
    puts "verilog: $output"
}

if {[info script] eq $::argv0} {
    verilog::main $argv
}
