// written by tclsh gen/verilog.tcl from specs/flint12t.cells and build/views/lib/flint12t__tt_025C_1v80.lib
`timescale 1ns / 1ps

module flint12t__tl3_211t3_1 (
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
        state <= (2 * A + B + C) >= 3;

    assign Q = state;

    // slowest clock to output delays of the typical Liberty at a 0.122474 ns clock slew and a 3.271 fF load
    // setup, hold and least pulse widths at the same clock slew
    specify
        (posedge CLK => (Q : CLK)) = (0.687, 0.831);
        $setuphold(posedge CLK, posedge A, -0.102, 0.263);
        $setuphold(posedge CLK, negedge A, -0.246, 0.424);
        $setuphold(posedge CLK, posedge B, -0.102, 0.268);
        $setuphold(posedge CLK, negedge B, -0.246, 0.424);
        $setuphold(posedge CLK, posedge C, -0.102, 0.268);
        $setuphold(posedge CLK, negedge C, -0.246, 0.424);
        $width(posedge CLK, 0.436);
        $width(negedge CLK, 0.844);
    endspecify

endmodule
