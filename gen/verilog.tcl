# flint12t Verilog models

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here devices.tcl]
source [file join $here view.tcl]

namespace eval verilog {}

# Return the functional model of one cell
proc verilog::text {cell specfile} {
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
        tap     { set body "    // ties the n-well to VPWR and the substrate to VGND" }
        fill    { set body "    // n-well, rails and implants only" }
        default { error "verilog: no model for kind [dict get $cell kind] yet ($module)" }
    }

    set lines [list "// written by tclsh gen/verilog.tcl from $specfile" \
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

if {[info script] eq $::argv0} {
    view::main verilog::text $argv verilog
}
