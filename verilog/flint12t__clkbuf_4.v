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

    // p/n width ratio 2.38 in both stages, as the kit's clkbuf, for equal rise and fall
    assign X = A;

endmodule
