// written by tclsh gen/verilog.tcl from specs/flint12t.cells
`timescale 1ns / 1ps

module flint12t__tl5_22111t4_1 (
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
    input  D,
    input  E,
    output Q
);

    reg state;

    always @(posedge CLK)
        state <= (2 * A + 2 * B + C + D + E) >= 4;

    assign Q = state;

endmodule
