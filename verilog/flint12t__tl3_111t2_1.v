// written by tclsh gen/verilog.tcl from specs/flint12t.cells
`timescale 1ns / 1ps

module flint12t__tl3_111t2_1 (
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    input  A,
    input  B,
    input  C,
    input  CLK,
    output Q
);

    reg state;

    always @(posedge CLK)
        state <= (A + B + C) >= 2;

    assign Q = state;

endmodule
