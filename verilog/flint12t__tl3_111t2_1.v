// written by tclsh gen/verilog.tcl from specs/flint12t.cells and build/views/lib/flint12t__tt_025C_1v80.lib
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

    // slowest clock to output delays of the typical Liberty at a 0.122474 ns clock slew and a 3.271 fF load
    // setup, hold and least pulse widths at the same clock slew
    specify
        (posedge CLK => (Q : CLK)) = (0.728, 0.912);
        $setuphold(posedge CLK, posedge A, -0.126, 0.302);
        $setuphold(posedge CLK, negedge A, -0.264, 0.464);
        $setuphold(posedge CLK, posedge B, -0.135, 0.302);
        $setuphold(posedge CLK, negedge B, -0.264, 0.464);
        $setuphold(posedge CLK, posedge C, -0.126, 0.302);
        $setuphold(posedge CLK, negedge C, -0.264, 0.464);
        $width(posedge CLK, 0.49);
        $width(negedge CLK, 0.721);
    endspecify

endmodule
