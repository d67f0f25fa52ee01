Written by `tclsh benches/drive.tcl reports/drive.md inv_1 buf_2 clkbuf_4` on commit 8e090fa.

# Output drive against the kit

Each flint12t cell and the sky130_fd_sc_hd cell of the same name were simulated in DC at tt, 1.8 V and 25 C, from the netlists that `signoff extract` wrote to build/extracted. The input sets the output to one rail while a voltage source holds the output at the other rail, and that source's current is the drive. A ratio is our current over the kit's, and the weaker edge is the one with the smaller ratio. The widths are the totals of the output stage's fingers, ours from the CDL and the kit's from its extracted netlist.

| Cell | Kit cell | Pull-up ours / kit (uA) | Ratio | Pull-down ours / kit (uA) | Ratio | Weaker | Output n / p, ours and kit (um) |
|---|---|---|---|---|---|---|---|
| flint12t__inv_1 | sky130_fd_sc_hd__inv_1 | 133.7 / 133.7 | 1.000 | 296.2 / 296.2 | 1.000 | both 1.000 | 0.650 / 1.000 and 0.650 / 1.000 |
| flint12t__buf_2 | sky130_fd_sc_hd__buf_2 | 267.5 / 267.5 | 1.000 | 592.3 / 592.3 | 1.000 | both 1.000 | 1.300 / 2.000 and 1.300 / 2.000 |
| flint12t__clkbuf_4 | sky130_fd_sc_hd__clkbuf_4 | 540.6 / 534.9 | 1.011 | 743.2 / 741.5 | 1.002 | pull-down 1.002 | 1.680 / 4.005 and 1.680 / 4.000 |

# Bare transistors

Each output stage was simulated again as one sky130_fd_pr__nfet_01v8 and one sky130_fd_pr__pfet_01v8_hvt of L = 0.15 um, with the stage's total width and finger count and with Vgs = Vds = 1.8 V in magnitude. The finger count matters because the models are binned on the finger width. The bench fails when a cell's current is more than 10% off the bare transistor's.

| Cell | Edge | Width (um) | Fingers | Cell (uA) | Bare (uA) | Difference |
|---|---|---|---|---|---|---|
| flint12t__inv_1 | pull-up | 1.000 | 1 | 133.7 | 133.7 | +0.0% |
| flint12t__inv_1 | pull-down | 0.650 | 1 | 296.2 | 296.2 | +0.0% |
| sky130_fd_sc_hd__inv_1 | pull-up | 1.000 | 1 | 133.7 | 133.7 | +0.0% |
| sky130_fd_sc_hd__inv_1 | pull-down | 0.650 | 1 | 296.2 | 296.2 | +0.0% |
| flint12t__buf_2 | pull-up | 2.000 | 2 | 267.5 | 266.9 | +0.2% |
| flint12t__buf_2 | pull-down | 1.300 | 2 | 592.3 | 592.3 | +0.0% |
| sky130_fd_sc_hd__buf_2 | pull-up | 2.000 | 2 | 267.5 | 266.9 | +0.2% |
| sky130_fd_sc_hd__buf_2 | pull-down | 1.300 | 2 | 592.3 | 592.3 | +0.0% |
| flint12t__clkbuf_4 | pull-up | 4.005 | 3 | 540.6 | 539.4 | +0.2% |
| flint12t__clkbuf_4 | pull-down | 1.680 | 3 | 743.2 | 743.2 | +0.0% |
| sky130_fd_sc_hd__clkbuf_4 | pull-up | 4.000 | 4 | 534.9 | 533.2 | +0.3% |
| sky130_fd_sc_hd__clkbuf_4 | pull-down | 1.680 | 4 | 741.5 | 741.5 | +0.0% |
