// written by tclsh gen/verilog.tcl from specs/flint12t.cells
`timescale 1ns / 1ps

module flint12t__tap_1 (
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VPWR
`endif
);

    // ties the n-well to VPWR and the substrate to VGND

endmodule
