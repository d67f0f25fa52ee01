// written by tclsh gen/verilog.tcl from specs/flint12t.cells and build/views/lib/flint12t__tt_025C_1v80.lib
`timescale 1ns / 1ps

module flint12t__inv_1 (
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    input  A,
    output Y
);

    assign Y = ~A;

    // rise and fall delays of the typical Liberty at a 0.0531329 ns input slew and a 3.271 fF load
    specify
        (A => Y) = (0.066, 0.039);
    endspecify

endmodule
