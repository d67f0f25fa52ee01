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

    # decimals of the specify delays, in the timescale's ns
    variable decimals 3
}

# Return the functional model of one cell, with a specify block when
# delays {input output rise fall} are given
proc verilog::text {cell specfile {delays {}} {liberty {}}} {
    variable decimals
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
    if {[llength $delays] > 0} {
        lassign $delays input output rise fall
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

# Run as a script: SPECFILE CELL OUTPUT, and LIBERTY for a timed cell
proc verilog::main {arguments} {
    variable timed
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
