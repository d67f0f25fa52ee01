// written by tclsh gen/verilog.tcl from specs/flint12t.cells
`timescale 1ns / 1ps

module flint12t__clkbuf_4 (
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    input  A,
    output X
);

    // balanced for equal rise and fall delay at an 80 fF load (clkbuf_balance row)
    assign X = A;

endmodule
