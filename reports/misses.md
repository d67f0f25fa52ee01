# Listed misses

Each case below fails, or failed when it was run, and is kept where it was written. None of them gates CI. A row that signoff judges stays on signoff/pending as well, with its figure.

| Case | Where | Figure | Command or test | Why it is not fixed |
|---|---|---|---|---|
| injection-r21 | tests/margin.test, skipped | raising kr to 0.2 lifts I_R 6.7% short of 0.2 times the sensed reference current, against 1% | `tclsh tests/margin.test -constraints listedMiss -match injection-r21` | the shared tail rises and the reference leg's own current falls; the readback at one point (injection-same-point) passes |
| inv_1 cell_fall midpoint | reports/interpolation.md | OpenSTA's interpolation is 2.3 ps (5.5%) early at a 1.31 ns slew into 2 fF at tt, against 5% or 2 ps | `tclsh char/between.tcl reports/interpolation.md` on commit 6e73cf5 | the slew grid is already denser than the kit's; one midpoint of 60 misses |
| sigma_high_tl3_111t2_1, seed 23 | extracted tl3_111t2_1 of the first layout | 0.170 over 30 samples against 0.14 at ss with the 0.5 ns edge (read at the review on commit 9e865f8, and 0.1698 again on commit a480d51, whose layout is the same); the fixed seeds read 0.122, and 300 schematic samples of the same sizes gave 0.157 | `signoff run signoff/flint12t.toml --only spec --seed 23`, and `signoff sim signoff/flint12t.toml flip --corner ss_100C_1v60 --at clk_slew_ns=0.5 --samples 30 --seed 23` | the first sizes are not yield-safe; the second sizing study (reports/tl_sizing.md) sizes for 0.10 over 300 samples, and the second layout redraws the cell |
| drivers_tl3_211t3_1 | extracted tl3_211t3_1, drivers bench at tt | right_tl3_211t3_1 = 0: with inv_1 on each input and 0 or 5 fF of wire, 101 and 110 latch 0 from both stored values (8 of 96 cases); right at ss, and with buf_2 and clkbuf_4 at both corners | `signoff sim signoff/flint12t.toml drivers --corner tt_025C_1v80` | when the footer turns on, the tail falls fast and kicks the on input legs' gates down through the driver's resistance, while the reference's gates sit on VPWR. A driver of the cell's own for every leg gate, the reference's with the same pull-up per finger, decides right with every driver on the schematic (study point buffered), but the width estimate gives it 72 and 74 sites against 59 |
| resolves_tl3_211t3_1, inputs from inv_1 | extracted tl3_211t3_1, mismatch bench | 0 in 26 and 26 of 30 samples at tt and 15 and 11 of 30 at ss, with 0.01 and 0.5 ns CLK slews, in the signoff run on commit dfc53b7; every wrong case is 101 or 110 from a stored 0 | `signoff sim signoff/flint12t.toml mismatch --corner tt_025C_1v80 --samples 30 --at clk_slew_ns=0.01` | the same cause as drivers_tl3_211t3_1 |
| mismatch-real | tests/latch.test, skipped | tl3_211t3_1 on the schematic at tt, inputs from inv_1, latches 0 for 101 and 110 from a stored 0 | `tclsh tests/latch.test -constraints listedMiss -match mismatch-real` | the same cause as drivers_tl3_211t3_1 |
| tl3_211t3_1 at sf, ss and ff, -40 C | extracted tl3_211t3_1, drivers bench outside the specification's corners | right_tl3_211t3_1 = 0: A&B and A&C latch 0 at sf, 1.60 V with buf_2 and no wire (2 of 8 cases) and with inv_1 and 0 to 20 fF, at ss, 1.60 V with inv_1 and 0 to 10 fF, and at ff, 1.95 V with inv_1 and 0 to 10 fF; tl3_111t2_1 right in each | `SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_VDD=V SIGNOFF_DIR=D tclsh benches/drivers.tcl flint12t__tl3_111t2_1 flint12t__tl3_211t3_1`, with H the header of the tt drivers run changed to the kit's sf, ss or ff models and `.temp -40`, and N that run's cells.spice | no cold or skewed corner is in the specification; the same cause as drivers_tl3_211t3_1 |
| sigma_high_tl3_211t3_1, study point buffered | schematic of the study point buffered, flip bench at ss with the 0.5 ns edge | 0.170 over 30 samples against 0.14; the drawn device list (study point drawn) reads 0.129 with the same bench and seeds | on commit 953114b, `tclsh benches/sizing.tcl point buffered` (and `point drawn`), then `signoff sim signoff/study.toml flip --schematic -D cdl=build/study/buffered --corner ss_100C_1v60 --samples 30 --at clk_slew_ns=0.5 -D "flip_cells=flint12t__tl3_111t2_1 flint12t__tl3_211t3_1"` | the point is a study of the driver fault's mend and is not drawn; it also needs about 74 sites |
