// written by tclsh gen/verilog.tcl from specs/flint12t.cells and build/views/lib/flint12t__tt_025C_1v80.lib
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

    // rise and fall delays of the typical Liberty at a 0.0531329 ns input slew and a 4.489 fF load
    specify
        (A => X) = (0.114, 0.141);
    endspecify

endmodule
