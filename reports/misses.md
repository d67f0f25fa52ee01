# Listed misses

Each case below fails, or failed when it was run, and is kept where it was written. None of them gates CI. A row that signoff judges stays on signoff/pending as well, with its figure.

| Case | Where | Figure | Command or test | Why it is not fixed |
|---|---|---|---|---|
| injection-r21 | tests/margin.test, skipped | raising kr to 0.2 lifts I_R 6.7% short of 0.2 times the sensed reference current, against 1% | `tclsh tests/margin.test -constraints listedMiss -match injection-r21` | the shared tail rises and the reference leg's own current falls; the readback at one point (injection-same-point) passes |
| inv_1 cell_fall midpoint | reports/interpolation.md | OpenSTA's interpolation is 2.3 ps (5.5%) early at a 1.31 ns slew into 2 fF at tt, against 5% or 2 ps | `tclsh char/between.tcl reports/interpolation.md` on commit 6e73cf5 | the slew grid is already denser than the kit's; one midpoint of 60 misses |
| sigma_high_tl3_111t2_1, seed 23 | extracted tl3_111t2_1 of the first layout | 0.170 over 30 samples against 0.14 at ss with the 0.5 ns edge (read at the review on commit 9e865f8, and 0.1698 again on commit a480d51, whose layout is the same); the fixed seeds read 0.122, and 300 schematic samples of the same sizes gave 0.157 | `signoff run signoff/flint12t.toml --only spec --seed 23`, and `signoff sim signoff/flint12t.toml flip --corner ss_100C_1v60 --at clk_slew_ns=0.5 --samples 30 --seed 23` | the first sizes are not yield-safe; the second sizing study (reports/tl_sizing.md) sizes for 0.10 over 300 samples, and the second layout redraws the cell |
