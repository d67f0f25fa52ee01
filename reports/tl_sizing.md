# Threshold cell sizing at block yield

This study sizes the schematic of the four threshold cells before any layout is drawn. Its target comes from block yield: a cell whose flip offset lies k sigma from zero computes a wrong value for ever with probability 2Q(k), and the locked rows hold sigma over mean of the flip offset in each sense at or below 0.14 (5.5 sigma with 90% confidence from 30 samples) at ss_100C_1v60 with a 0.5 ns CLK edge.

No size of the first study reached that target for every cell. Its chosen sizes, a 4.0/0.30 sense pair with the first sizes everywhere else, meet every margin, logic and parked row at tt and ss and at CLK slews of 0.01, 0.5 and 1.5 ns, and improve the flip spread of every cell, but the flip rows stay open. tl3_111t2_1 comes closest, at 0.157 in its high sense, and the tl5 cells stand at 0.26 to 0.35. The sections below give the figures, the device groups that set them, and what the cells would take.

The cells drawn at those sizes were 88 and 94 sites wide, where a block's taps leave 59. The second study (the last section) searches for the least width that keeps the yield rows with margin, with capacitors on inl and inr, a stronger network precharge and the junctions of every finger.

## How the figures were made

Every figure comes from the schematic netlists through `signoff sim signoff/study.toml BENCH --schematic`, with the kit's combined models and their mismatch (`.lib ... ss_mm`), gmin at 1e-18 S, and samples seeded 1 to N. A study point is a set of device sizes written as CDL of its own by `tclsh benches/sizing.tcl variant NAME GROUP=W,L ...`; `tclsh benches/sizing.tcl run NAME CORNER SLEW N` runs the flip bench on it with `-D cdl=build/study/NAME` and records the mean and the sample sigma of each figure. The runs were made on commits afea063 to 7c59536, in which benches/flip.tcl and benches/tl.tcl computed the same figures; the commit given with a table is the one at which its runs were recorded.

The flip bench ranks the minterms of each sense by one DC point in every sample, searches the weakest one on a bracket from -1 to 1.5 units of weight with eight halvings (0.01 units), and prints the middle of the last bracket. Its transient step of 50 ps reads one search step (0.01 units, about 3%) below a 5 ps run for tl5_22111t4_1 at ss with the 0.5 ns edge (one cell, no mismatch), so the means here lean low and sigma over mean leans high by about that much. A 100 ps step gave wrong results and is not used.

Each table cell below gives the mean, the sigma and sigma over mean of a flip figure, in units of weight.

## Idle level and the float case

The idle level and the float of review finding R2 are measured in reports/tl_idle.md with the parked bench. CLK parked high leaks 0.49 to 0.57 times as much as CLK parked low in every cell at tt and ss, and both levels keep Q, so the idle level is high. Without the bridging nfet, sl settled at 17 to 49 mV at tt and below 1 mV at ss after every input fell with CLK high, and Q held, so this schematic does not show the 0.66 V float of the first review. With the bridge, sl stayed within 0.1 mV of ground.

## Iu and the gap

Iu is the current of one unit of weight (two fingers), taken as the reference leg's current times 2 / (2T - 1), averaged over the DC points of every minterm at T and T - 1 with CLK high and inl, inr held at VPWR. The gap is the smaller of I_L - I_R at T and I_R - I_L at T - 1 over Iu, and a perfect cell gives 0.5. Figures from the margin bench (`signoff sim signoff/study.toml margin_CELL --schematic`):

| Cell | Sizes | Corner | Iu (uA) | gap_frac | offset_frac at 0.01 / 0.5 ns |
|---|---|---|---|---|---|
| tl3_211t3_1 | first | tt | 247.1 | 0.493 | 0.363 / 0.363 |
| tl3_211t3_1 | first | ss | 133.0 | 0.493 | 0.375 / 0.375 |
| tl5_22111t4_1 | first | tt | 234.4 | 0.493 | 0.352 / 0.340 |
| tl5_22111t4_1 | first | ss | 125.5 | 0.493 | 0.352 / 0.352 |

The first-size figures are from runs on commit afea063. The chosen sizes are given further down. The transient offset is 0.34 to 0.38 units where the DC gap and the half-unit hand figure are 0.49 and 0.5, so the decision is not set by the current ratio alone (see the device groups below).

## The first sizes at every corner and slew

The first sizes are the best point of the architecture's sizing table: legs 0.42/0.30, sense pair 2.0/0.30, footer 12.0/0.15, bridge 0.84/4.0, precharge pfets and sense inverters 0.84/0.30. Thirty samples a point:

| Corner, CLK slew | tl3_111t2_1 high | tl3_111t2_1 low | tl3_211t3_1 high | tl3_211t3_1 low | tl5_22111t4_1 high | tl5_22111t4_1 low | tl5_22111t4_2 high | tl5_22111t4_2 low |
|---|---|---|---|---|---|---|---|---|
| ss, 0.5 ns | 0.379 / 0.068 / 0.180 | 0.398 / 0.035 / 0.088 | 0.387 / 0.089 / 0.231 | 0.350 / 0.071 / 0.204 | 0.297 / 0.131 / 0.439 | 0.310 / 0.103 / 0.333 | 0.306 / 0.114 / 0.371 | 0.295 / 0.089 / 0.301 |
| ss, 1.5 ns | 0.378 / 0.067 / 0.178 | 0.398 / 0.037 / 0.094 | 0.384 / 0.091 / 0.237 | 0.352 / 0.067 / 0.191 | 0.298 / 0.126 / 0.422 | 0.314 / 0.100 / 0.319 | 0.311 / 0.112 / 0.360 | 0.298 / 0.086 / 0.287 |
| ss, 0.01 ns | 0.383 / 0.069 / 0.181 | 0.401 / 0.037 / 0.092 | 0.390 / 0.084 / 0.215 | 0.360 / 0.065 / 0.180 | 0.309 / 0.123 / 0.398 | 0.320 / 0.100 / 0.313 | 0.317 / 0.113 / 0.355 | 0.306 / 0.084 / 0.275 |
| tt, 0.01 ns | 0.374 / 0.057 / 0.151 | 0.403 / 0.029 / 0.071 | 0.370 / 0.070 / 0.189 | 0.353 / 0.053 / 0.151 | 0.300 / 0.111 / 0.368 | 0.317 / 0.089 / 0.281 | 0.309 / 0.104 / 0.337 | 0.305 / 0.075 / 0.246 |
| tt, 0.5 ns | 0.370 / 0.062 / 0.168 | 0.393 / 0.034 / 0.087 | 0.376 / 0.083 / 0.220 | 0.350 / 0.061 / 0.174 | 0.300 / 0.119 / 0.395 | 0.312 / 0.098 / 0.313 | 0.307 / 0.114 / 0.370 | 0.297 / 0.083 / 0.278 |

The runs were recorded on commits afea063 (ss, 0.5 ns), fae62b7 (ss, 1.5 and 0.01 ns) and ea9f37c (tt). The clock buffer makes the external slew matter little: between 0.01 and 1.5 ns the figures move by less than the 30-sample spread. ss spreads 10% to 20% wider than tt, so ss with the 0.5 ns edge is the worst case, as the rows assume.

## Which device groups set the spread

Each point scales one group to four times its gate area (W and L doubled) or, for the footer, doubles its width, with every other group at the first sizes. One hundred samples a point at ss with the 0.5 ns edge. With 100 samples a sigma is known to about 7%, so changes smaller than about 10% are not resolved.

| Point | Change | tl3_111t2_1 high | tl3_111t2_1 low | tl3_211t3_1 high | tl3_211t3_1 low | tl5_22111t4_1 high | tl5_22111t4_1 low | tl5_22111t4_2 high | tl5_22111t4_2 low | Commit |
|---|---|---|---|---|---|---|---|---|---|---|
| base | none | 0.390 / 0.069 / 0.177 | 0.395 / 0.035 / 0.089 | 0.386 / 0.106 / 0.275 | 0.349 / 0.081 / 0.233 | 0.296 / 0.126 / 0.424 | 0.313 / 0.104 / 0.332 | 0.306 / 0.132 / 0.431 | 0.296 / 0.102 / 0.346 | aad9754 |
| legs4 | legs 0.84/0.60 | 0.277 / 0.031 / 0.113 | 0.307 / 0.017 / 0.054 | 0.249 / 0.049 / 0.197 | 0.253 / 0.035 / 0.139 | 0.217 / 0.063 / 0.289 | 0.229 / 0.053 / 0.231 | 0.219 / 0.072 / 0.328 | 0.225 / 0.057 / 0.252 | fae62b7 |
| pair4 | sense pair nfets 4.0/0.60 | 0.402 / 0.059 / 0.146 | 0.403 / 0.034 / 0.083 | 0.380 / 0.082 / 0.217 | 0.371 / 0.059 / 0.159 | 0.312 / 0.098 / 0.315 | 0.309 / 0.087 / 0.282 | 0.293 / 0.099 / 0.337 | 0.317 / 0.078 / 0.245 | fae62b7 |
| loadp4 | cross-coupled pfets 1.68/0.60 | 0.393 / 0.071 / 0.180 | 0.398 / 0.036 / 0.089 | 0.352 / 0.089 / 0.254 | 0.380 / 0.066 / 0.174 | 0.310 / 0.119 / 0.383 | 0.305 / 0.095 / 0.311 | 0.324 / 0.127 / 0.392 | 0.303 / 0.101 / 0.334 | ea9f37c |
| pre4 | precharge pfets 1.68/0.60 | 0.388 / 0.072 / 0.186 | 0.392 / 0.037 / 0.094 | 0.376 / 0.101 / 0.269 | 0.354 / 0.071 / 0.201 | 0.285 / 0.116 / 0.407 | 0.322 / 0.096 / 0.298 | 0.293 / 0.109 / 0.372 | 0.318 / 0.091 / 0.285 | ea9f37c |
| sense4 | sense inverters 1.68/0.60 | 0.399 / 0.071 / 0.179 | 0.404 / 0.036 / 0.090 | 0.355 / 0.103 / 0.291 | 0.387 / 0.074 / 0.193 | 0.301 / 0.145 / 0.480 | 0.318 / 0.120 / 0.379 | 0.307 / 0.124 / 0.405 | 0.328 / 0.100 / 0.304 | a4caddd |
| bridge4 | bridge 1.68/8.0 | 0.438 / 0.069 / 0.157 | 0.435 / 0.037 / 0.086 | 0.450 / 0.109 / 0.241 | 0.411 / 0.074 / 0.179 | 0.386 / 0.109 / 0.282 | 0.369 / 0.085 / 0.231 | 0.359 / 0.110 / 0.305 | 0.387 / 0.087 / 0.225 | fc2b68d |
| footer2 | footer 24.0/0.15 | 0.398 / 0.063 / 0.157 | 0.391 / 0.037 / 0.094 | 0.362 / 0.101 / 0.278 | 0.367 / 0.073 / 0.200 | 0.297 / 0.103 / 0.348 | 0.317 / 0.084 / 0.265 | 0.291 / 0.117 / 0.404 | 0.323 / 0.099 / 0.308 | 7c59536 |
| legs4_pair4 | legs 0.84/0.60, pair 4.0/0.60 | 0.303 / 0.022 / 0.073 | 0.329 / 0.013 / 0.040 | 0.258 / 0.036 / 0.140 | 0.273 / 0.026 / 0.097 | 0.224 / 0.050 / 0.221 | 0.140 / 0.053 / 0.379 | 0.214 / 0.045 / 0.212 | 0.141 / 0.048 / 0.340 | ea9f37c |

The legs and the sense pair nfets set the spread. Four times the leg area about halves sigma in every cell, but lowers the mean by a quarter to a third, and four times the pair area cuts sigma by up to a quarter at the same mean. The cross-coupled pfets, the precharge pfets and the sense inverters change nothing that 100 samples resolve. The bridge changes sigma by less than 15% but raises the mean by 12% to 30%, which is why it looked like the strongest knob in the architecture's table.

Three of these knobs cost margin with a fast clock edge, which the 0.5 ns scan does not show. At ss with a 10 ps CLK edge the margin bench gives these nominal offsets (`signoff sim signoff/study.toml margin_CELL --schematic --corner ss_100C_1v60 --at clk_slew_ns=0.01 -D cdl=build/study/POINT`, on commits 2806721 to 79c1f05):

| Point | tl3_111t2_1 | tl3_211t3_1 | tl5_22111t4_1 |
|---|---|---|---|
| first sizes | | 0.375 | 0.352 |
| legs 0.84/0.60 and pair 4.0/0.60 on the tl3 cells, pair 4.0/0.60 on the tl5 cells | 0.270 | -0.094 | 0.223 |
| pair 4.0/0.60 | 0.387 | 0.328 | 0.223 |
| pair 4.0/0.30 | 0.410 | 0.387 | 0.363 |
| pair 8.0/0.30 | | 0.211 | -0.047 |
| pair 4.0/0.30 and bridge 1.68/8.0 | 0.375 | -0.023 | the bench stopped: minterm 00111 latched 1 at -1.5 units |

A negative figure means that a minterm at T - 1 reads as 1 with no offset at all. The logic bench agrees: at ss with a 10 ps edge, the point with 0.84/0.60 legs and a 4.0/0.60 pair left Q at 1 after the evaluation in 2 of the 16 cases of tl3_211t3_1 (states 011 and 100 from a stored 1), and the tl5 cells with the 4.0/0.60 pair did the same even in states far below T, such as 00001 from a stored 1 (`signoff sim signoff/study.toml latch --schematic --corner ss_100C_1v60 --at clk_slew_ns=0.01 -D cdl=build/study/legs4_pair4`, commit 799f67e). The benches read Q 2 ns after the end of the CLK ramp, which is 0.4 ns earlier after the clock's midpoint with a 10 ps edge than with a 0.5 ns one. So these figures show either a wrong decision or one that takes longer than 2 ns at ss; a run with a longer evaluation window would tell the two apart, and none was made. Either way the heavier sense pair (more than about 1.2 um2 of gate), the larger legs and the longer bridge cost at the fast edge what they gain at the slow one, and the offset and logic rows, which run at both slews, are what caught it.

## The chosen sizes

The chosen point changes only the sense pair, to 4.0/0.30: twice the area of the first pair at the same length, which keeps the fast-edge offset. Everything else stays at the first sizes.

The flip figures at the chosen sizes, 300 samples at ss with the 0.5 ns edge (`tclsh benches/sizing.tcl run chosen ss_100C_1v60 0.5 300`, recorded on commit 799f67e, 2,368 s on the eight cores of this machine shared with other runs):

| Figure | Mean (units) | Sigma | Sigma / mean | Least sample | Row |
|---|---|---|---|---|---|
| high_tl3_111t2_1 | 0.396 | 0.062 | 0.157 | 0.216 | missed |
| low_tl3_111t2_1 | 0.410 | 0.037 | 0.091 | 0.304 | met |
| high_tl3_211t3_1 | 0.372 | 0.089 | 0.240 | 0.108 | missed |
| low_tl3_211t3_1 | 0.380 | 0.063 | 0.166 | 0.196 | missed |
| high_tl5_22111t4_1 | 0.319 | 0.110 | 0.345 | 0.050 | missed |
| low_tl5_22111t4_1 | 0.323 | 0.093 | 0.286 | 0.069 | missed |
| high_tl5_22111t4_2 | 0.311 | 0.105 | 0.337 | 0.069 | missed |
| low_tl5_22111t4_2 | 0.324 | 0.084 | 0.260 | 0.089 | missed |

No sample flipped with no offset: the least of 300 samples is 0.05 units, in tl5_22111t4_1. Against the first sizes (100 samples) the chosen pair cuts sigma over mean by 11% to 29%, except in the low sense of tl3_111t2_1, which stays at 0.09. In mean over sigma, tl3_111t2_1 stands at 6.4 and 11.0, tl3_211t3_1 at 4.2 and 6.0, and the tl5 cells at 2.9 to 3.9, against the 7.1 that the rows ask for.

The same figures at the other corners and slews, 100 samples each (`tclsh benches/sizing.tcl run chosen CORNER SLEW 100`, recorded on commit 5b74193), beside the 300-sample run:

| Corner, CLK slew, samples | tl3_111t2_1 high | tl3_111t2_1 low | tl3_211t3_1 high | tl3_211t3_1 low | tl5_22111t4_1 high | tl5_22111t4_1 low | tl5_22111t4_2 high | tl5_22111t4_2 low |
|---|---|---|---|---|---|---|---|---|
| ss, 0.5 ns, 300 | 0.396 / 0.062 / 0.157 | 0.409 / 0.037 / 0.091 | 0.372 / 0.089 / 0.240 | 0.380 / 0.063 / 0.166 | 0.319 / 0.110 / 0.345 | 0.323 / 0.093 / 0.286 | 0.311 / 0.105 / 0.337 | 0.324 / 0.084 / 0.260 |
| ss, 0.01 ns, 100 | 0.404 / 0.061 / 0.150 | 0.404 / 0.036 / 0.088 | 0.384 / 0.084 / 0.220 | 0.376 / 0.063 / 0.169 | 0.314 / 0.098 / 0.312 | 0.312 / 0.088 / 0.283 | 0.298 / 0.099 / 0.331 | 0.323 / 0.078 / 0.243 |
| tt, 0.5 ns, 100 | 0.396 / 0.054 / 0.136 | 0.404 / 0.032 / 0.079 | 0.372 / 0.078 / 0.211 | 0.371 / 0.058 / 0.155 | 0.311 / 0.093 / 0.299 | 0.319 / 0.084 / 0.263 | 0.299 / 0.091 / 0.303 | 0.331 / 0.075 / 0.226 |
| tt, 0.01 ns, 100 | 0.403 / 0.050 / 0.123 | 0.411 / 0.029 / 0.070 | 0.377 / 0.073 / 0.194 | 0.381 / 0.053 / 0.140 | 0.322 / 0.088 / 0.275 | 0.331 / 0.077 / 0.234 | 0.308 / 0.087 / 0.284 | 0.341 / 0.069 / 0.203 |

ss with the slow edge is the worst point, as the rows assume. At tt with a 10 ps edge, the low senses of tl3_111t2_1 (0.070) and tl3_211t3_1 (0.140) reach the target, and the high sense of tl3_111t2_1 reads 0.123.

Every other row holds at the chosen sizes on the schematic. The runs are `signoff sim signoff/study.toml BENCH --schematic -D cdl=build/study/chosen` with the corners and slews given, on commits 79c1f05 and 7c59536.

| Bench, corners and slews | tl3_111t2_1 | tl3_211t3_1 | tl5_22111t4_1 | tl5_22111t4_2 |
|---|---|---|---|---|
| margin, offset_frac, least over tt and ss at 0.01, 0.5 and 1.5 ns (row: at least 0.25) | 0.410 | 0.375 | 0.363 | 0.363 |
| margin, gap_frac, least over the same (stretch row: at least 0.4) | 0.493 | 0.493 | 0.493 | 0.493 |
| latch, every input state from both stored values, tt and ss at 0.01, 0.5 and 1.5 ns | 1 | 1 | 1 | 1 |
| mismatch, resolves in each of 10 samples at ss with 0.01 and 0.5 ns | 1 | 1 | 1 | 1 |
| parked, holds at tt and ss | 1 | 1 | 1 | 1 |
| parked, worst over idle, the larger of tt and ss (row: at most 10) | 1.91 | 1.93 | 2.00 | 1.98 |
| parked, mean leakage with CLK high at tt / ss (pA) | 5.50 / 18.7 | 5.51 / 18.6 | 5.53 / 18.7 | 6.34 / 20.4 |
| evaluate, slowest clk-to-Q rise / fall at tt, 0.01 ns (ps) | 436 / 517 | 442 / 505 | 458 / 517 | 454 / 547 |
| evaluate, slowest clk-to-Q rise / fall at ss, 0.5 ns (ps) | 849 / 980 | 856 / 957 | 882 / 976 | 881 / 1021 |
| evaluate, energy per evaluation with Q toggling at tt, 0.01 ns (fJ) | 307 | 320 | 344 | 349 |

The resolves rows of the specification ask for 30 samples at tt and ss and both slews; 10 samples at ss were run here, and the 300-sample flip run above is the fuller mismatch check at ss with the slow edge.

## Front of spread against area

Gate area is the sum of W L over every finger of the cell. Sites in this table are the first study's estimate from the device list: each finger takes a 0.46 um column plus its length past 0.15 um, nfets in one row along the lower half and pfets along the upper, each device group starting after an empty column. It ignored stacking and shared diffusion, and the second study replaces it with the width estimate of benches/estimate.tcl. Clk-to-Q is the slowest of each Q edge over the minterms at T and T - 1, and the energy is the mean supply energy of one evaluation cycle with Q toggling, both from the evaluate bench at tt with a 10 ps edge, without mismatch. The worst sigma over mean of the two senses at ss with the 0.5 ns edge, 100 samples (the chosen point: 300).

| Point | tl3_211t3_1 gate area (um2) | sites | worst sigma/mean | clk-to-Q rise / fall (ps) | energy (fJ) | tl5_22111t4_1 gate area (um2) | sites | worst sigma/mean | clk-to-Q rise / fall (ps) | energy (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| base | 12.82 | 78 | 0.275 | 422 / 486 | 298 | 14.33 | 96 | 0.424 | 436 / 497 | 322 |
| loadp4 | 14.33 | 78 | 0.254 | 461 / 519 | 312 | 15.85 | 96 | 0.383 | 485 / 539 | 337 |
| footer2 | 14.62 | 90 | 0.278 | not measured | | 16.13 | 108 | 0.348 | not measured | |
| pre4 | 15.85 | 78 | 0.269 | 456 / 524 | 356 | 17.36 | 96 | 0.407 | 463 / 528 | 381 |
| sense4 | 15.85 | 83 | 0.291 | not measured | | 17.36 | 101 | 0.480 | not measured | |
| chosen, pair 4.0/0.30 | 14.02 | 83 | 0.240 (300 samples) | 442 / 505 | 320 | 15.53 | 101 | 0.345 (300 samples) | 458 / 517 | 344 |
| pair4, pair 4.0/0.60 | 16.42 | 89 | 0.217 | not measured | | 17.93 | 106 | 0.315 | 753 / 781 | 375 |
| legs4 | 18.87 | 88 | 0.197 | 437 / 500 | 368 | 24.92 | 114 | 0.289 | 453 / 514 | 434 |
| bridge4 | 22.90 | 105 | 0.241 | not measured | | 24.41 | 123 | 0.282 | not measured | |
| legs4_pair4 | 22.47 | 99 | 0.140 | 705 / 729 | 420 | 28.52 | 125 | 0.379 | not measured | |

The clk-to-Q and energy figures come from `signoff sim signoff/study.toml evaluate --schematic --corner tt_025C_1v80 --at clk_slew_ns=0.01 -D cdl=build/study/POINT`, on commits fae62b7 (base), fc2b68d to 7c59536 (the scan points) and 7c59536 (chosen), in which benches/evaluate.tcl is the same. Those of pair4 for tl5_22111t4_1 and of legs4_pair4 for tl3_211t3_1 come from one run of a point that held both (legs 0.84/0.60 and pair 4.0/0.60 on the tl3 cells, pair 4.0/0.60 on the tl5 cells, commit a4caddd). The runs of footer2, sense4 and bridge4 were stopped to free the cores for the chosen point, so their clk-to-Q and energy are not measured. Only the points below about 0.22 are of interest for yield, and each of them costs either a fast-edge offset (pair4, legs4_pair4, bridge4; see above) or a quarter to a third more energy and a lower mean (legs4).

A cross-check of the energy, for tl3_211t3_1 at the first sizes at tt, from the capacitance that each cycle charges from VPWR (gate capacitance at 8.4 fF/um2 for a 4.1 nm oxide, drains at about 0.8 fF per um of width): clkn about 9 fF and clkd about 33 fF, charged once a cycle (137 fJ); inl and inr about 10 fF each, both discharged and precharged (62 fJ); sl or sr about 12 fF (39 fJ); tail about 15 fF, charged to 1.4 V through the reference leg (38 fJ); sb or rb about 5 fF (15 fJ); the latch and the output with its 5 fF load about 12 fF when Q toggles (39 fJ). The sum, about 330 fJ, lies 11% above the simulated 298 fJ. The clock nodes take about 40% of the energy, and the gate of the 12 um footer alone about a fifth.

The clk-to-Q of the evaluate bench agrees with a second measurement: the mismatch bench's slowest delay over five samples of the first sizes at tt with a 10 ps edge was 492 to 503 ps for tl3_211t3_1, against 486 ps for the slowest Q edge without mismatch. The flip bench's nominal figures agree with the margin bench within one search step: 0.372 and 0.392 units for tl3_211t3_1 at tt against the margin bench's 0.363 and 0.387.

## Slowest CLK slew

At the first sizes the logic bench latched f in every input state from both stored values, and the margin bench gave the same offsets, at ss with CLK slews of 1.0 and 1.5 ns (`signoff sim signoff/study.toml latch --schematic --corner ss_100C_1v60 --at clk_slew_ns=1.5`, and margin_tl3_211t3_1 and margin_tl5_22111t4_1, commit fae62b7), and the flip figures at 1.5 ns are those at 0.5 ns within their spread. At the chosen sizes the logic bench and the margin bench pass at tt and ss with 1.5 ns as well (the table of the chosen sizes above). The rows that the cells meet hold up to 1.5 ns, the end of the Liberty slew grid, so the CLK max_transition can be 1.5 ns. The flip rows, which the cells do not meet at any slew, do not change between 0.01 and 1.5 ns.

## What the cells would take

Sigma falls as the square root of the leg area, and the legs set most of it. At the chosen mean, tl3_111t2_1 would need about (0.157 / 0.14)^2 = 1.3 times its leg area, tl3_211t3_1 about (0.240 / 0.14)^2 = 2.9 times, and the tl5 cells about (0.345 / 0.14)^2 = 6 times. Larger legs, though, lower the mean offset and fail the fast-edge offset and logic rows (the section on device groups), so they need an arrangement in which the networks do not load the sense pair directly: a preamplifier between the networks and the latch, in which the networks discharge two integrating nodes that drive the latch's input pair (as in A Novel ASIC Design Flow Using Weight-Tunable Binary Neurons as Standard Cells, Section III). The tl5 cells also start from a smaller margin: the architecture gives their half-unit gap as 13% of the common-mode current against 29% for tl3_111t2_1, so a lower T or a larger finger count per unit would help them directly. Each of these changes the circuit and needs its own review. Until then the flip rows of all four cells stay on signoff/pending with the figures above, and the other rows that the schematic was checked against hold.

## The extracted netlists

The tl3 cells now have a layout, placed in columns and wired on li1 and met1 by the generator's grid router, and the library's own sign-off runs the margin, mismatch, flip and parked benches on the flat netlists that `signoff extract` writes. These keep the schematic's net names, so the benches find the reference devices by topology and run unchanged. The figures below are from commit c03ea5a, whose layout is committed. The same benches were run on two earlier routes while the router was being changed, and these are summed up at the end of the section because they show where the offset comes from.

### Runs

| Run | Commit | Command | Netlist |
|---|---|---|---|
| B | c03ea5a | `taskset -c 6,7 signoff run signoff/flint12t.toml --only spec` | extracted by signoff from the committed layout |
| B2 | c03ea5a | `taskset -c 4,5 signoff sim signoff/flint12t.toml flip --corner tt_025C_1v80,ss_100C_1v60 --at clk_slew_ns=0.01,0.5 --samples 30` | the same as B's |
| S1 | 8583aa0 | `signoff sim signoff/study.toml margin_tl3_111t2_1 margin_tl3_211t3_1 --schematic` | schematic |
| S2 | 8583aa0 | `signoff sim signoff/study.toml mismatch --schematic` | schematic, four cells a deck |
| S3 | 8583aa0 | `signoff sim signoff/study.toml parked --schematic` | schematic |
| S4 | 8583aa0 | `signoff sim CONFIG flip --schematic --corner tt_025C_1v80,ss_100C_1v60 --at clk_slew_ns=0.01,0.5 --samples 30` | schematic, the two tl3 cells a deck |

The S runs were made while the working tree held uncommitted layout changes, which do not touch the schematic, and the CDL of both cells is the same at 8583aa0 and c03ea5a. In S4, CONFIG holds the library and the tl3 [[bench]] entries of signoff/flint12t.toml cut to the two tl3 cells, and `signoff sim signoff/flint12t.toml flip --schematic` gives the same figures (checked on samples 1 and 2 at ss with the 0.5 ns edge). Every run seeds sample N with N, and each bench reads Q 2 ns after the end of the CLK ramp, as in the rest of this report.

The causes were found on edited copies of B's netlists, which are named X in the text:

- the margin bench run as `tclsh benches/margin.tcl CELL`, with the SIGNOFF_ settings that signoff passes and SIGNOFF_NETLIST set to the edited copy,
- `signoff sim` of the mismatch and parked benches, with library.extracted set to the edited copy,
- copies of benches/tl.tcl that read Q 6 ns after the CLK ramp, or hold CLK low for 8 ns in place of 2 ns.

### Run time in CI

Each bench runs once for each corner, sample and slew that its rows ask for, one ngspice thread a run. Wall times on two cores (6 and 7), from the first run of a bench to its last, in B and in a run of the same command on commit 1620ef0 (A). Other simulations that were not pinned shared the machine during both, and most heavily during B (load average about 9 on 8 cores), so these are upper bounds.

| Bench | Runs | A | B |
|---|---|---|---|
| margin_tl3_111t2_1 | 4 (2 corners, 2 slews) | 40 s | 36 s |
| margin_tl3_211t3_1 | 4 (2 corners, 2 slews) | 23 s | 60 s |
| mismatch | 120 (30 samples, 2 corners, 2 slews) | 231 s | 298 s |
| flip | 30 (30 samples at ss with the 0.5 ns edge) | 142 s | 418 s |
| parked | 2 (2 corners) | 10 s | 15 s |
| whole spec group, with extraction and the tap, fill and balance benches | | 437 s | 814 s |

The threshold benches take 7 to 14 minutes of the 45 that CI leaves them, so flip runs in signoff/flint12t.toml with the others.

### Figures

Margin bench, offset in units of weight at which each sense flips, high / low (offset_frac is the smaller):

| Corner, CLK slew | tl3_111t2_1, S1 | tl3_111t2_1, B | tl3_211t3_1, S1 | tl3_211t3_1, B |
|---|---|---|---|---|
| tt, 0.01 ns | 0.410 / 0.422 | 0.469 / 0.422 | 0.375 / 0.398 | 0.469 / 0.398 |
| tt, 0.5 ns | 0.410 / 0.422 | 0.469 / 0.422 | 0.375 / 0.398 | 0.469 / 0.410 |
| ss, 0.01 ns | 0.410 / 0.434 | 0.352 / 0.328 | 0.387 / 0.398 | 0.223 / 0.035 |
| ss, 0.5 ns | 0.410 / 0.434 | 0.457 / 0.410 | 0.387 / 0.398 | 0.457 / 0.375 |

gap_frac is 0.4932 at tt and 0.4925 at ss for tl3_111t2_1, and 0.4933 and 0.4926 for tl3_211t3_1, on both netlists.

Mismatch bench, the samples of 30 in which every case resolves, and the slowest CLK to Q delay over the 30 samples in ps:

| Corner, CLK slew | tl3_111t2_1 resolves, S2 / B | tl3_111t2_1 slowest, S2 / B | tl3_211t3_1 resolves, S2 / B | tl3_211t3_1 slowest, S2 / B |
|---|---|---|---|---|
| tt, 0.01 ns | 30 / 30 | 554 / 874 | 30 / 30 | 545 / 905 |
| tt, 0.5 ns | 30 / 30 | 654 / 997 | 30 / 30 | 648 / 1027 |
| ss, 0.01 ns | 30 / 30 | 889 / 1451 | 30 / 20 | 877 / 1877 |
| ss, 0.5 ns | 30 / 30 | 1045 / 1612 | 30 / 30 | 1028 / 1656 |

Flip bench, mean / sigma / sigma over mean in units of weight, 30 samples each (B2; the ss, 0.5 ns point is also B's):

| Corner, CLK slew, netlist | tl3_111t2_1 high | tl3_111t2_1 low | tl3_211t3_1 high | tl3_211t3_1 low |
|---|---|---|---|---|
| ss, 0.5 ns, S4 | 0.394 / 0.057 / 0.144 | 0.404 / 0.037 / 0.090 | 0.401 / 0.092 / 0.230 | 0.361 / 0.071 / 0.197 |
| ss, 0.5 ns, B | 0.423 / 0.052 / 0.122 | 0.396 / 0.031 / 0.079 | 0.420 / 0.096 / 0.228 | 0.371 / 0.067 / 0.180 |
| ss, 0.01 ns, S4 | 0.394 / 0.056 / 0.143 | 0.404 / 0.038 / 0.093 | 0.401 / 0.088 / 0.220 | 0.360 / 0.070 / 0.194 |
| ss, 0.01 ns, B2 | 0.326 / 0.050 / 0.153 | 0.307 / 0.036 / 0.118 | 0.201 / 0.089 / 0.443 | 0.032 / 0.094 / 2.90 |
| tt, 0.5 ns, S4 | 0.389 / 0.051 / 0.130 | 0.403 / 0.034 / 0.083 | 0.389 / 0.082 / 0.212 | 0.354 / 0.063 / 0.177 |
| tt, 0.5 ns, B2 | 0.441 / 0.046 / 0.104 | 0.408 / 0.027 / 0.065 | 0.455 / 0.089 / 0.195 | 0.399 / 0.059 / 0.147 |
| tt, 0.01 ns, S4 | 0.395 / 0.046 / 0.116 | 0.412 / 0.030 / 0.072 | 0.391 / 0.077 / 0.197 | 0.368 / 0.058 / 0.159 |
| tt, 0.01 ns, B2 | 0.438 / 0.047 / 0.106 | 0.407 / 0.028 / 0.068 | 0.465 / 0.089 / 0.191 | 0.388 / 0.059 / 0.153 |

In the low sense of tl3_211t3_1 at ss with the 0.01 ns edge, 9 of the 30 samples flip below zero offset.

Parked bench:

| Figure | tl3_111t2_1, S3 / B | tl3_211t3_1, S3 / B |
|---|---|---|
| holds, tt and ss | 1 / 1 | 1 / 1 |
| worst over idle, tt | 1.91 / 1.86 | 1.93 / 1.86 |
| worst over idle, ss | 1.51 / 2.19 | 1.52 / 2.30 |
| mean leakage with CLK high, tt (pA) | 5.50 / 5.34 | 5.51 / 5.34 |
| mean leakage with CLK high, ss (pA) | 18.7 / 38.9 | 18.6 / 38.9 |
| mean leakage with CLK low, ss (pA) | 26.8 / 84.2 | 27.1 / 88.5 |

The locked rows in B:

| Row | Worst figure | Limit | Result |
|---|---|---|---|
| offset_tl3_111t2_1 | 0.328 at ss, 0.01 ns | at least 0.25 | met |
| gap_tl3_111t2_1 (stretch) | 0.4925 | at least 0.4 | met |
| resolves_tl3_111t2_1 | 1 in all 120 runs | at least 1 | met |
| sigma_high_tl3_111t2_1 | 0.122 | at most 0.14 | met |
| sigma_low_tl3_111t2_1 | 0.079 | at most 0.14 | met |
| holds_tl3_111t2_1 | 1 | at least 1 | met |
| parked_tl3_111t2_1 | 2.19 at ss | at most 10 | met |
| offset_tl3_211t3_1 | 0.035 at ss, 0.01 ns | at least 0.25 | missed |
| gap_tl3_211t3_1 (stretch) | 0.4926 | at least 0.4 | met |
| resolves_tl3_211t3_1 | 0 in 10 of 30 samples at ss, 0.01 ns | at least 1 | missed |
| sigma_high_tl3_211t3_1 | 0.228 | at most 0.14 | missed |
| sigma_low_tl3_211t3_1 | 0.180 | at most 0.14 | missed |
| holds_tl3_211t3_1 | 1 | at least 1 | met |
| parked_tl3_211t3_1 | 2.30 at ss | at most 10 | met |

Every row of tl3_111t2_1 holds on its extracted netlist. Note that sigma_high_tl3_111t2_1 passes on 30 samples with a mean that the layout raises by 7% (see below), where the 300-sample schematic run above gave 0.157, so its margin is thin.

### Wiring capacitance

Wiring capacitance in fF from build/extracted at c03ea5a (the Cw elements, summed over every pair that holds the net). The left and right devices carry the same diffusion areas and perimeters, so every difference between the sides is in the wiring.

| Wiring | tl3_111t2_1 left | tl3_111t2_1 right | tl3_211t3_1 left | tl3_211t3_1 right |
|---|---|---|---|---|
| inl, inr, total | 6.48 | 6.47 | 8.50 | 7.45 |
| sl, sr, total | 5.54 | 5.33 | 5.38 | 5.44 |
| sl to inl, sr to inr | 1.41 | 1.02 | 1.22 | 0.86 |
| sl to inr, sr to inl | 0.36 | 0.46 | 0.29 | 0.25 |
| sl, sr to clkd | 0.94 | 0.79 | 0.48 | 0.74 |
| inl, inr to clkd | 0.48 | 0.54 | 1.06 | 0.60 |
| inl, inr to tail | 0.90 | 0.84 | 0.66 | 0.84 |
| inl to inr | 0.68 | | 0.93 | |
| sl to sr | 0.74 | | 1.29 | |
| tail, total | 8.40 | | 9.29 | |
| clkd, total | 8.45 | | 9.91 | |
| the whole cell | 65.4 | | 72.6 | |

### Why the figures differ

Differences of more than 10% from the schematic have these causes.

**The high sense reads high at tt and at ss with the 0.5 ns edge.** The capacitor from sl to inl is larger than its mirror from sr to inr (1.41 against 1.02 fF, and 1.22 against 0.86 fF). inl falls as the left network discharges it and pulls sl down with it, so the left side wins earlier than its current alone would make it, and the cell leans toward 1. The high-sense offset rises by 14% (tl3_111t2_1) and 25% (tl3_211t3_1) at tt, and the flip means of the high sense lie 7% to 23% above the 100- and 300-sample figures in the table of the chosen sizes. With those two capacitors set to their mean in a copy (X), the margin bench at tt with the 0.01 ns edge gives 0.434 / 0.434 and 0.410 / 0.434. In tl3_211t3_1, setting each pair of couplings to clkd to its mean (sl and sr, inl and inr, sb and rb) removes it as well (0.422 / 0.410).

**Both senses lose margin at ss with the 0.01 ns edge.** This costs tl3_211t3_1 its offset row (0.035), its resolves row (10 samples of 30 latch 1 in states 011 and 100 from a stored 1) and its flip low sense, and leaves tl3_111t2_1 at 0.328. Read 6 ns after the CLK ramp in place of 2 ns, the offsets move by at most 0.035 units, so the decisions are wrong, not late. With CLK held low for 8 ns in place of 2 ns they return to 0.445 / 0.410 and 0.445 / 0.375, so the cell does not recover from the previous evaluation in 2 ns of precharge. The wiring on sl and sr sets that recovery. With every wiring capacitor set to the mean of itself and its mirror the loss remains (0.328 / 0.340 and 0.164 / 0.070). In that copy, removing the wiring on sl and sr removes the loss (0.410 / 0.422 and 0.352 / 0.352), and removing the capacitor from sl to sr alone removes much of it (0.363 / 0.363 and 0.270 / 0.211). A capacitor between sl and sr counts twice in the difference that the precharge must erase. It is 1.29 fF in tl3_211t3_1 against 0.74 fF in tl3_111t2_1, which fits tl3_211t3_1 failing where tl3_111t2_1 does not. With the 0.5 ns edge, CLK spends about 0.8 ns longer below mid-rail in the low phase, and both cells recover.

**CLK to Q is 52% to 114% slower.** The schematic carries no wiring and no diffusion areas. With every wiring capacitor set to the mean of itself and its mirror and the diffusion areas removed (X), the slowest delay at tt with the 0.01 ns edge is 853 and 886 ps, against 554 and 545 ps on the schematic, and with the diffusion kept it is 920 and 935 ps. The wiring (65 and 73 fF) thus accounts for most of the increase and the diffusion for 5% to 8%. At ss with the 0.01 ns edge, the slow recovery above adds to it in tl3_211t3_1 (1877 ps).

**The parked ratio at ss rises by 45% to 51%.** The extracted devices carry their drain and source areas, whose junctions leak at 100 °C, and the schematic's do not. Leakage with CLK high doubles at ss (18.7 to 38.9 pA) and triples with CLK low, while at tt it is unchanged. With the areas removed (X) the ratios at ss are 1.51 and 1.52 and the leakage is 18.6 pA, as on the schematic. The row holds by a factor of 4.

**The spread of the flip offsets is not resolved as changed.** At tt and at ss with the 0.5 ns edge, the sigmas of B2 differ from the 100- and 300-sample figures in the table of the chosen sizes by up to 22% either way, and a 30-sample sigma lies within 0.78 to 1.21 times the true one with 90% confidence. The two netlists also draw their mismatch in another device order, so their samples are not paired. Sigma over mean moves mostly with the means, as above.

gap_frac is a DC figure with inl and inr held at VPWR, where wiring capacitance plays no part, and it agrees to 0.0001.

### Earlier routes

The same benches were run on two routes before c03ea5a. Each had one left and right pair of couplings that did not match, and each showed a larger offset of its own sign, which setting that pair to its mean (X) removed. The margin bench at tt with the 0.01 ns edge, high / low:

| Route | Unmatched wiring, left / right (fF) | tl3_111t2_1 | tl3_211t3_1 | That pair set to its mean |
|---|---|---|---|---|
| E1, commit 8583aa0 with uncommitted layout changes (`taskset -c 6,7 signoff run signoff/flint12t.toml --only spec`) | sl to clkd 1.10 / sr to clkd 0.28 | 0.176 / 0.621 | -0.012 / 0.773 | 0.398 / 0.457 and 0.340 / 0.469 |
| A, commit 1620ef0 (the same command) | sl to inr 1.12 / sr to inl 0.21, and 1.08 / 0.23 | 0.633 / 0.328 | 0.727 / 0.199 | 0.434 / 0.457 and 0.410 / 0.410 |

In E1, clkd rises at the start of each evaluation and lifts sl more than sr, so the cell leaned toward 0. The offset, resolves and sigma_high rows of both cells were missed there. In A, inr falls during the evaluation and pulls sl down, so the cell leaned toward 1, and the offset rows of both cells and the resolves and flip rows of tl3_211t3_1 were missed. In E1 and A, each femtofarad of difference in such a pair moved the middle of the two senses by 0.17 to 0.27 units. Every capacitor from sl, sr, inl and inr to a net that moves during the evaluation (clkd, tail, the nodes of the other side) must therefore match its mirror within about 0.05 fF to keep the shift within one search step (0.01 units), and the capacitor from sl to sr must stay small for the fast CLK edge at ss.

### Not run

The flip bench was not run with 300 samples on the extracted netlists, and no extracted run was made at the 1.5 ns CLK slew. The latch and evaluate benches were not run on the extracted netlists, and neither were the tl5 cells, which have no layout.

## Second study: the least width

A threshold cell must fit between the taps of a block, at most 59 sites, and the first drawn cells took 88 and 94. The independent probe's point d6 met the flip rows in both senses on the schematic, but by its own count needs about 110 sites. This study searches the knobs of the architecture for the least width that keeps these targets:

| Target | Value |
|---|---|
| Flip spread | sigma over mean at most 0.10 in both senses over 300 samples at ss with the 0.5 ns edge |
| Offset, latch, mismatch | every margin, latch and mismatch row at tt and ss with 0.01 and 0.5 ns edges, in the benches' 2 ns CLK-low phase |
| Parked leakage | at most that of maj3_1 followed by dfxtp_1 at tt and ss, with the junctions of the folded layout |
| Width | at most 59 sites |

No point meets all four in one row height. The chosen point, e4j, fits tl3_111t2_1 in 58 sites and tl3_211t3_1 in 59, and meets the flip target for tl3_111t2_1 (0.091 over 300 samples), but tl3_211t3_1 reads 0.126 in its high sense, and every point with junctions leaks 1.6 to 2.2 times the kit pair's current at ss. The tl5 cells fit no point in 59 sites. The sections below give the runs, the width estimate, the points and the misses.

### How the figures were made

The study points are CDL files written by `tclsh benches/sizing.tcl variant NAME KEY=VALUE ...` into build/study/NAME, with these knobs beside the device groups of the first study. Every change applies to the first study's sizes, which benches/sizing.tcl keeps apart from the product's, so a point writes the devices it was run with after the product moves.

| Knob | Meaning |
|---|---|
| cap_n=W,L | an nfet on each of inl and inr, gate on the node, channel on VGND |
| cap_p=W,L | an hvt pfet on each of inl and inr, gate on VGND, source and drain on the node, in the upper half of the row |
| precharge_net=W,L | the precharge pfets of inl and inr, apart from those of sl and sr |
| finger=W, leg_aspect=R | the leg finger width and its W/L |
| n_finger=W | the tallest nfet finger of the folding (1.00 um in the first study, 1.35 um in the product) |
| from=product | the product's sizes as the starting point, in place of the first study's |
| fold=layout | the folding of the threshold layout: the footer and the sense pair in even finger counts, and the precharge of inl and inr in fingers of at most 0.84 um (off in the first study's sizes and in every point that was simulated) |
| junctions=on | every finger carries the drain and source areas and perimeters that the width estimate's folding gives it |
| mismatch=GROUP,... | mismatch in the named device groups alone (below) |

Each figure comes from `signoff sim signoff/study.toml BENCH --schematic -D cdl=build/study/NAME` with the kit's combined models, gmin at 1e-18 S and sample N seeded with N. Three drivers run the benches:

| Command | Benches | Records |
|---|---|---|
| `tclsh benches/sizing.tcl run NAME CORNER SLEW N [CELL...]` | flip, N samples | mean, sigma, sigma over mean and least sample of each figure |
| `tclsh benches/sizing.tcl front NAME` | evaluate and parked, tt and ss, 0.01 ns edge | clk-to-Q and energy at tt, parked leakage at both CLK levels at tt and ss |
| `tclsh benches/sizing.tcl screen NAME 10` | the four margin benches, latch, parked and evaluate at tt and ss with 0.01 and 0.5 ns, and mismatch with 10 samples | the worst of each figure per cell |

The scan ran 100 samples a point at ss with the 0.5 ns edge, and the chosen point 300 at tt and ss with both edges. The runs were made on commits f57843c to ef94fb5, and benches/flip.tcl, benches/tl.tcl, benches/parked.tcl and benches/evaluate.tcl did not change in that span. A run of part of the cells passes their names to the flip bench (`-D flip_cells=...`), which halves its time, and the chosen point's 300-sample runs hold the two tl3 cells. Six samples of two of those runs and two of the 30-sample mismatch run were ended by a pkill meant for another ngspice run (ss, 0.01 ns, samples 47, 49 and 50; tt, 0.01 ns, samples 279 to 281; mismatch at tt, 0.01 ns, samples 1 and 2). Each was run again in its own folder with the same header and seed, and a sample run again in the same way reproduced its first figures to the last digit.

The kit pair's parked current comes from the kitpair bench on commit ff9654b (`signoff sim signoff/flint12t.toml kitpair`): 12.04 pA at tt and 23.82 pA at ss, with CLK high, the lower of its two levels at both corners. The same bench parks maj3_1 and dfxtp_1 apart, 3.38 and 8.46 pA at tt and 6.43 and 17.50 pA at ss, whose sums lie 1.9% below and 0.5% above the pair's. As context only, the kit's Liberty gives cell_leakage_power of 2.09 and 8.44 pW for the two cells at tt (5.9 pA together at 1.8 V, half the simulated figure) and 3.67 and 14.65 nW at ss (11.4 nA at 1.6 V, several hundred times the simulated figure).

### The width estimate

benches/estimate.tcl folds a device list by the second layout's rules and gives the width in sites and every finger's junctions. `tclsh benches/estimate.tcl CELL [KEY=VALUE ...]` prints it with the columns of each group. Its changes apply to the product's sizes, or to the first study's with from=first.

| Rule | Value | Source |
|---|---|---|
| Column | 0.23 um, half a site | the first painter's grid |
| Contacted pitch of a gate length L | ceil((L + 0.28) / 0.23) columns: 2 at 0.15, 3 up to 0.41, 4 up to 0.64 | licon.1 (0.17), licon.11 (0.055 each side) |
| Tallest n finger in one row | 1.35 um | diffusion from 0.35 um to 1.70 um, 0.34 um below the n-well (diff/tap.9) |
| Tallest n finger in two stacked rows | 0.54 um | (1.35 - 0.27) / 2, diff/tap.3 |
| Tallest p finger | 1.51 um | n-well enclosure 0.18 um (diff/tap.8) and the first painter's top edge |
| Gap between islands that share no net | 3 columns | diff/tap.3 and the contact rules |
| Each end of the cell | 2 columns | |

Leg fingers no taller than 0.54 um stack two to a poly line. Islands that share a net share their end column, and a shared column's area is split between the fingers on it, as Magic's extraction does. The wider half sets the width. tests/estimate.test holds the areas and perimeters of a single finger to those that Magic extracted from the first drawn cells (junctions-single), and a hand calculation of two fingers that share a drain (junctions-shared-drain).

At the first study's sizes the estimate gives 72 and 75 sites for the tl3 cells, where the first painter drew 88 and 94 with one row of legs and a body contact column. It gives d6 134 sites for tl3_211t3_1, where the architecture counts about 110 from the fingers at their exact contacted pitch. The difference is the rounding to columns (about 8.5 sites), the gaps between islands (about 12) and the ends (2). The capacitors of d6 take 84 columns of the n half, a third of the cell.

The estimate leaves out what the painter will have to settle. Each half is folded on its own, with no check that its tiles line up with the other half's. The gate-contact band between the halves is checked for the fixed tiles alone, so a p finger over 1.20 um above a tall n finger passes. A one-row island and a stacked one never share a column, so the footer and the stacked legs keep a gap on their common net tail, which probably overstates the tl3 cells by 1.5 sites. The odd reference and dummy fingers are single-finger lines at the ends of the strip, so the two halves of the leg strip are mirror images only roughly. The area of a shared column between two finger heights follows a rule of the estimate's own that no extraction has confirmed.

Two checks tie the estimate to drawn layout. With the first study's sizes and the estimate's junctions, the parked bench reads 38.92 pA at ss with CLK high (front run of point base), against 38.9 pA for the extracted first layout, whose device widths are the same. The second layout draws both tl3 cells in 118 columns (59 sites). Its device list is point drawn, which is e4j with the sense inverter's nfet as tall as a footer finger (1.00/0.15) and the layout's folding, and the estimate gives it 60 sites for tl3_111t2_1 and 63 for tl3_211t3_1.

### Reproducing d6

d6 holds legs of 0.84/0.60, an nfet capacitor of 6.72/1.00 on each of inl and inr, 2.00/0.15 precharge pfets on inl and inr, and the first study's chosen sizes elsewhere, with no junctions, as in the probe. 100 samples at ss with the 0.5 ns edge (`tclsh benches/sizing.tcl run d6 ss_100C_1v60 0.5 100`):

| Cell | high: mean / sigma / sigma over mean | low | The probe, 300 samples |
|---|---|---|---|
| tl3_111t2_1 | 0.422 / 0.022 / 0.052 | 0.435 / 0.013 / 0.030 | |
| tl3_211t3_1 | 0.394 / 0.028 / 0.071 | 0.409 / 0.020 / 0.049 | 0.076 and 0.054 |
| tl5_22111t4_1 | 0.365 / 0.032 / 0.088 | 0.375 / 0.026 / 0.070 | 0.106 and 0.081 |
| tl5_22111t4_2 | 0.368 / 0.036 / 0.097 | 0.372 / 0.030 / 0.079 | |

The project's benches agree with the probe within the spread of 100 samples (a sigma from 100 samples lies within 0.87 to 1.15 times the true one with 90% confidence). The screen of d6 passes every row, with an offset of at least 0.375 units at tt and ss with both edges, and its energy of 631 fJ for tl3_211t3_1 at tt is the probe's figure.

### Points

Each point is given by its change from an earlier one. benches/study_points.txt names every point with its changes, and `tclsh benches/sizing.tcl point NAME` writes it.

| Point | Changes |
|---|---|
| base | the product's sizes with junctions |
| d6j | d6 with junctions |
| e1j | d6 with the capacitors as 1.34/5.0 hvt pfets in the upper half, with junctions |
| e2j | e1j with a 0.42/2.0 bridge, a 6.0/0.15 footer and 0.84/0.15 sense inverters |
| e3j | e2j with legs of 0.54/0.41, stacked two to a poly line |
| e4j | e3j with n fingers up to 1.35 um, which folds the footer and sense pair into fewer, taller fingers |
| e7j | e4j with the 12.0/0.15 footer |
| e2k | e2j with n fingers up to 1.35 um |
| f1j | e4j with legs of 1.30/0.39 in one row |
| g1j | e4j with legs of 0.84/0.41 in one row |
| g2j | e4j with legs of 1.00/0.41 in one row |

The front of width against spread, with the worst sense at ss with the 0.5 ns edge over 100 samples (e4j: 300, tl3 cells alone), clk-to-Q (the slower Q edge) and energy at tt with the 0.01 ns edge, and the parked current with CLK high at tt and ss:

| Point | tl3_111t2_1 sites | worst | tl3_211t3_1 sites | worst | tl5_22111t4_1 sites | worst | clk-to-Q (ps) | energy (fJ) | parked, tt / ss (pA) |
|---|---|---|---|---|---|---|---|---|---|
| base | 72 | 0.157 | 75 | 0.240 | 84 | 0.345 | 563 | 357 | 5.3 / 38.9 |
| d6 | 126 | 0.052 | 134 | 0.071 | 158 | 0.088 | 676 | 666 | 11.0 / 39.5 |
| e1j | 84 | 0.051 | 92 | 0.070 | 116 | 0.106 | 625 | 584 | 11.0 / 49.3 |
| e2j | 72 | 0.053 | 80 | 0.099 | 104 | 0.144 | 548 | 499 | 12.3 / 49.3 |
| e2k | 68 | 0.053 | 76 | 0.080 | 100 | 0.126 | 546 | 498 | 12.4 / 52.8 |
| e3j | 60 | 0.088 | 63 | 0.146 | 72 | 0.202 | 543 | 444 | 12.3 / 49.3 |
| e4j | 58 | 0.091 (300) | 59 | 0.126 (300) | 68 | 0.197 | 540 | 444 | 12.4 / 52.8 |
| e7j | 60 | 0.085 | 63 | 0.119 | 72 | 0.179 | 537 | 482 | 12.4 / 52.8 |
| f1j | 62 | 0.064 | 68 | 0.107 | 86 | 0.199 | 498 | 520 | 12.4 / 52.8 |
| g1j | 62 | 0.069 | 68 | 0.103 | 86 | 0.171 | 511 | 474 | 12.4 / 52.8 |
| g2j | 62 | 0.066 | 68 | 0.099 | 86 | 0.169 | 505 | 491 | 12.4 / 52.8 |

Sites are the width estimate's. The worst column is the larger sigma over mean of the two senses; base gives the first study's 300-sample figures, which carry no junctions, and d6 gives d6's runs without junctions, while its clk-to-Q, energy and parked current come from d6j. Clk-to-Q (the slower Q edge), energy and the parked current are tl3_211t3_1's; the other cells' parked currents lie within about 1 pA of it at tt and ss.

The kit pair parks at 12.04 pA at tt and 23.82 pA at ss. The screen of e3j and e4j passes every offset, latch, mismatch (10 samples) and parked row at tt and ss with both edges, with an offset of at least 0.41 units for the tl3 cells and 0.35 for the tl5 cells at ss with the 0.01 ns edge.

### What moved the figures

**The capacitors can move to the upper half.** An hvt pfet with its gate on VGND and its channel on the node keeps its capacitance while the node is above its threshold, where the race is decided: a 1.34/0.72 finger reads 10.1 fF at 1.6 V, 8.0 fF at 1.2 V, 5.3 fF at 1.0 V and 2.4 fF at 0.8 V at ss (an AC point at each voltage, against 7.7 to 6.9 fF for a 0.96/1.0 nfet from 1.6 V to 0.8 V). Between d6 and e1j, which also adds the junctions, sigma does not change beyond the spread of 100 samples, the means of the high sense fall by 9% to 18%, and the n half loses 84 columns, 42 sites.

**The smaller bridge, footer and sense inverters cost spread.** From e1j to e2j sigma of the high sense of tl3_211t3_1 rises from 0.024 to 0.032, and of tl5_22111t4_1 from 0.032 to 0.040, for 12 sites. The footer is not the main part of it: e7j, which is e4j with the 12.0/0.15 footer back, reads 0.119 over 100 samples against e4j's 0.126 over 300, for 4 sites more. The bridge and the sense inverters were not run apart.

**Narrow stacked legs cost more than their area.** e3j's stacked 0.54/0.41 fingers hold 0.44 times the gate area of a 0.84/0.60 finger each, which alone would widen one finger's threshold spread 1.51 times. The kit's mismatch model also multiplies that spread by (0.035 x 7 / W + 0.965)(0.008 x 8 / L + 0.992)(0.001 x 56 / (W L) + 0.999), which is 2.04 for a 0.54/0.41 finger and 1.53 for a 0.84/0.60 one, so the spread of one finger doubles. With the legs at nine tenths of the variance that predicts 1.8 times the sigma of e2j, and the high sense of tl3_211t3_1 reads 1.9 times.

**Legs in one row cost width, and a high W/L lowers the mean.** A finger of up to 0.41 um length takes 3 columns, so one row of such fingers takes twice the columns of the stacked legs. f1j's legs of 1.30/0.39 hold the area of d6's at 3 columns a finger in place of 4, but carry 2.4 times the current, and the mean of the high sense of tl3_211t3_1 falls to 0.311, so its sigma over mean (0.107) is no better than g1j's (0.103, legs of 0.84/0.41) or g2j's (0.099, legs of 1.00/0.41) at the same 68 sites. e2k, with d6's legs of 0.84/0.60 in one row, reaches 0.080 at 76 sites.

**Junctions double the parked current at ss.** Without junctions e3j parks at 21.6 pA at ss with CLK high and 18.9 pA with CLK low, and with them at 49.3 and 68.3 pA. Taking the junctions off the precharge pfets and capacitors of inl and inr alone lowers it to 39.5 pA: in a park with CLK high, inl and inr sit at 0 V, so their p diffusion is reverse biased against the n-well. The junctions of the first sizes, drawn, gave 38.9 pA, so the larger points add a quarter to a third.

The junctions of e4j, group by group, from copies of its CDL with one group's areas and perimeters taken off (`signoff sim signoff/study.toml parked --schematic --corner ss_100C_1v60` on each copy), tl3_211t3_1 at ss:

| Junctions taken off | CLK high (pA) | Their part | CLK low (pA) |
|---|---|---|---|
| none (e4j) | 52.8 | | 78.3 |
| precharge pfets and capacitors of inl and inr | 42.9 | 9.8 | 78.3 |
| sense pair, cross-coupled pfets, sl and sr precharge, sense inverters | 42.6 | 10.1 | 60.1 |
| latch and output driver | 47.3 | 5.4 | 73.1 |
| clock buffer | 49.0 | 3.8 | 74.5 |
| legs, footer and bridge | 52.8 | 0.0 | 51.6 |

The four parts add to 29.1 pA, which leaves about 23.7 pA without any junction, the kit pair's whole 23.82 pA. So no folding or sharing of diffusion alone brings the cell under the kit pair at ss; the devices that are off in the park with VDD across them must leak less as well. With CLK high the legs, footer and bridge sit at 0 V on both sides and leak nothing through their junctions, which is why that level stays the idle one.

**The network precharge must stay strong.** With e4j's other sizes, precharge pfets of 1.0/0.15 lower the parked current at ss from 52.8 to 47.8 pA and keep an offset of 0.34 units at ss with the 0.01 ns edge, and the product's 0.84/0.30 lower it to 47.2 pA but leave an offset of -0.18 units for tl3_211t3_1 (`signoff sim signoff/study.toml margin_tl3_211t3_1 margin_tl3_111t2_1 parked --schematic --corner ss_100C_1v60 --at clk_slew_ns=0.01 -D cdl=build/study/e5j` and `e6j`). The capacitors make the recovery in the 2 ns low phase slower, as in review finding R27, so e4j keeps 2.00/0.15.

### The chosen point

e4j, for all four threshold cells:

| Group | W/L (um) | Fingers |
|---|---|---|
| Legs, reference and dummies | 0.54/0.41 | 2 w_i a leg, two to a poly line |
| Capacitors on inl and inr | 1.34/5.0 hvt pfet, gate on VGND | 1 each |
| Precharge of inl and inr | 2.00/0.15 hvt | 2 each |
| Footer | 6.0/0.15 | 5 |
| Bridge | 0.42/2.0 | 1 |
| Sense pair | 4.0/0.30 | 3 each |
| Sense inverters | 0.84/0.15 | 1 each side |
| Everything else | the product's sizes | |

`tclsh benches/sizing.tcl point second` writes it (the same sizes as e4j, under the name that benches/study_points.txt keeps for the second layout). The estimate gives 58 sites for tl3_111t2_1, 59 for tl3_211t3_1, and 68 and 69 for the tl5 cells.

Flip figures over 300 samples, mean / sigma / sigma over mean in units of weight, tl3 cells (`tclsh benches/sizing.tcl run e4j CORNER SLEW 300 tl3_111t2_1 tl3_211t3_1`):

| Corner, CLK slew | tl3_111t2_1 high | tl3_111t2_1 low | tl3_211t3_1 high | tl3_211t3_1 low |
|---|---|---|---|---|
| ss, 0.5 ns | 0.410 / 0.0374 / 0.091 | 0.452 / 0.0221 / 0.049 | 0.410 / 0.0517 / 0.126 | 0.416 / 0.0362 / 0.087 |
| ss, 0.01 ns | 0.412 / 0.0376 / 0.091 | 0.452 / 0.0224 / 0.050 | 0.413 / 0.0512 / 0.124 | 0.415 / 0.0364 / 0.088 |
| tt, 0.5 ns | 0.410 / 0.0329 / 0.080 | 0.454 / 0.0192 / 0.042 | 0.404 / 0.0452 / 0.112 | 0.422 / 0.0316 / 0.075 |
| tt, 0.01 ns | 0.412 / 0.0316 / 0.077 | 0.455 / 0.0191 / 0.042 | 0.410 / 0.0428 / 0.104 | 0.422 / 0.0312 / 0.074 |

No sample of the 1,200 flipped without an offset: the least figure is 0.284 units (high sense of tl3_211t3_1 at ss with the 0.5 ns edge). ss with the slow edge is the worst point, as the rows assume, and the two CLK edges agree within the spread of 300 samples, as the clock buffer intends. The tl5 cells at e4j read 0.197 and 0.124 (tl5_22111t4_1) and 0.201 and 0.110 (tl5_22111t4_2) over 100 samples at ss with the 0.5 ns edge.

The rest of the targets, from the screen (`tclsh benches/sizing.tcl screen e4j 10`) and a 30-sample mismatch run (`signoff sim signoff/study.toml mismatch --schematic --at clk_slew_ns=0.01,0.5 --samples 30 -D cdl=build/study/e4j`):

| Row | tl3_111t2_1 | tl3_211t3_1 | tl5_22111t4_1 | tl5_22111t4_2 | Target |
|---|---|---|---|---|---|
| offset_frac, least over tt and ss with 0.01 and 0.5 ns (units of weight) | 0.422 | 0.410 | 0.352 | 0.352 | at least 0.25 |
| gap_frac, least over the same (Iu) | 0.486 | 0.487 | 0.488 | 0.488 | at least 0.4, stretch |
| latch, every input state from both stored values, tt and ss, both slews | 1 | 1 | 1 | 1 | 1 |
| mismatch, runs in which every case resolves, 30 samples at tt and ss with both slews | 120 of 120 | 120 of 120 | 120 of 120 | 120 of 120 | every run |
| parked, holds at tt and ss | 1 | 1 | 1 | 1 | 1 |
| parked, worst over idle, the larger of tt and ss | 1.44 | 1.50 | 1.69 | 1.71 | at most 10 |
| parked with CLK high, tt / ss (pA) | 12.4 / 52.8 | 12.4 / 52.8 | 12.4 / 52.8 | 13.2 / 53.8 | the kit pair's, 12.04 / 23.82 |
| parked with CLK low, tt / ss (pA) | 11.1 / 74.9 | 11.1 / 78.3 | 11.1 / 88.3 | 11.9 / 89.3 | |
| clk-to-Q at tt with the 0.01 ns edge, rise / fall (ps) | 483 / 606 | 446 / 540 | 444 / 524 | 438 / 551 | |
| slowest clk-to-Q under mismatch, 30 samples at ss with the 0.5 ns edge (ps) | 1235 | 1094 | 1044 | 1099 | |
| energy of one evaluation with Q toggling at tt (fJ) | 425 | 444 | 482 | 487 | |

Each device group's share of the variance, from runs with mismatch in that group alone (`mismatch=GROUP`), 100 samples at ss with the 0.5 ns edge, paired sample by sample with the first 100 samples of the full run (`tclsh benches/sizing.tcl shares ...`). A quiet device keeps its draw, because the kit's models use the instance's mult only in the mismatch term and a mult of 1e12 takes the mismatch out, so the samples stay paired. r is the correlation of each sample's figure with the full run's.

| Figure | Legs, reference and dummies | Sense pair | Everything else | Sum |
|---|---|---|---|---|
| high_tl3_111t2_1 | 0.976 (r 0.96) | 0.065 (r 0.15) | 0.028 (r 0.20) | 1.07 |
| low_tl3_111t2_1 | 0.937 (r 0.92) | 0.088 (r 0.25) | 0.055 (r 0.15) | 1.08 |
| high_tl3_211t3_1 | 0.953 (r 0.93) | 0.097 (r 0.19) | 0.034 (r 0.32) | 1.08 |
| low_tl3_211t3_1 | 0.918 (r 0.93) | 0.107 (r 0.12) | 0.050 (r 0.18) | 1.08 |

The legs carry more than nine tenths of the variance, against 70% to 75% in the probe's point, because e4j's narrow legs spread more and its sense pair is the same. The shares add to 1.07 or 1.08, which lies within the spread of variances from 100 samples (a variance from 100 samples is known to about 14%).

### Misses

| Target | Cell | Figure | Miss |
|---|---|---|---|
| Flip spread, 0.10 | tl3_211t3_1 | 0.126 in the high sense, 300 samples at ss with the 0.5 ns edge | 26% over |
| Flip spread, 0.10 | tl5_22111t4_1 and _2 | 0.197 and 0.201 in the high sense at e4j; 0.088 and 0.097 at d6, 158 and 159 sites, over 100 samples | twice the target at e4j |
| Parked leakage, the kit pair's | all four | 52.8 to 53.8 pA at ss against 23.82 pA; 12.4 to 13.2 pA at tt against 12.04 pA | 2.2 times at ss, 3% to 10% at tt |
| Width, 59 sites | tl5_22111t4_1 and _2 | 68 and 69 sites | 9 and 10 sites |

No point of this study meets every target in one row height. tl3_111t2_1 fits with its flip target met, and misses the kit pair's leakage. tl3_211t3_1 fits only with 26% more spread than the target, and the least width that met 0.10 in the scan is g2j's 68 sites (0.099 over 100 samples, with legs of 1.00/0.41 in one row), then e2k's 76 (0.080), while e7j reads 0.119 at 63. The tl5 cells met 0.10 only at d6 (0.097 in the worse cell, over 100 samples), at 158 and 159 sites. These figures go to the double-height review. The parked current with junctions is 2.1 to 2.2 times the kit pair's at ss at the points within four sites of 59 (e3j, e4j and e7j), and the first drawn cell's already was 1.63 times. The knobs tried (the network precharge's width and length) move it by a tenth, and without any junction the cell would still park at about the kit pair's current, so meeting the leak_vs_kit row at ss needs the off devices to leak less as well as less diffusion.

## The second layout

The second layout draws tl3_111t2_1 and tl3_211t3_1 with the device list of point drawn: e4j with the layout's folding (footer 6 x 1.00, sense pair 4 x 1.00 a side, network precharge 3 x 0.67 a side) and a 1.00/0.15 sense inverter nfet, as tall as a footer finger, because the two share a diffusion column. Both cells are 118 columns (59 sites) wide, and the estimate gives the same device list 60 and 63 sites (The width estimate, above). The tile's axis is column 58, one column (0.23 um) left of the cell's middle, because the latch and the driver need two columns more than the clock buffer. The figures below come from the extracted cells in `signoff run signoff/flint12t.toml` on commit 9cbe4be, at the fixed seeds (30 samples for the flip rows, at ss with the 0.5 ns edge).

| Row | tl3_111t2_1 | tl3_211t3_1 | Limit |
|---|---|---|---|
| offset, least over tt and ss with 0.01 and 0.5 ns (units of weight) | 0.422 | 0.387 | at least 0.25 |
| gap, least over the same (Iu) | 0.485 | 0.486 | at least 0.4, stretch |
| resolves, every sample at tt and ss with both slews | 1 | 1 | 1 |
| sigma over mean, high sense | 0.125 | 0.118 | at most 0.14 |
| sigma over mean, low sense | 0.061 | 0.095 | at most 0.14 |
| holds at tt and ss | 1 | 1 | 1 |
| worst over idle | 1.22 | 1.22 | at most 10 |
| width with the n-well's overhang | 27.52 um | 27.52 um | at most 27.52 um |

Every tl3 row of the specification is met on the extracted cells except leak_vs_kit. tl3_111t2_1 parks at 15.0 pA at tt and 60.1 pA at ss with CLK high, against 12.0 and 23.8 pA for maj3_1 driving dfxtp_1 (kitpair bench, same run), so leak_ratio is 1.25 at tt and 2.53 at ss. The schematic of point drawn, with the estimate's junctions, parks at 15.0 pA at tt and 49.3 pA at ss with CLK high (`signoff sim signoff/study.toml parked --schematic -D cdl=build/study/drawn` on commit 5a09b32). At tt it agrees with the extracted cell within 0.1%, so the device list is leaking as drawn. At ss, where the junctions dominate, the drawn cell leaks 22% more than the estimate's junction areas give. Point second parked at 12.4 and 52.8 pA. The drawn device list adds a wider sense inverter nfet and the layout's folding, which cost a fifth more at tt. The row stays on signoff/pending with the extracted figures.

A draw with a seed not used before scores the flip rows beyond the fixed seeds: `signoff sim signoff/flint12t.toml flip --corner ss_100C_1v60 --at clk_slew_ns=0.5 --samples 100 --seed 4711 -j 4` on commit 9cbe4be. It is a score, not a gate.

| Figure | Mean | Sigma | Sigma over mean | Least |
|---|---|---|---|---|
| high_tl3_111t2_1 | 0.454 | 0.0392 | 0.086 | 0.343 |
| low_tl3_111t2_1 | 0.421 | 0.0203 | 0.048 | 0.362 |
| high_tl3_211t3_1 | 0.437 | 0.0580 | 0.133 | 0.294 |
| low_tl3_211t3_1 | 0.400 | 0.0419 | 0.105 | 0.294 |

No sample flips without an offset. tl3_111t2_1 keeps the 0.10 of the second study, and tl3_211t3_1 reads 0.133 in the high sense, against 0.126 for its schematic over 300 samples, so its 30-sample row passes with less room than the study asked for (Misses, above).

The coupling check (`make coupling`) reads the wiring capacitance of the extracted cells. On commit 9cbe4be sl couples 1.217 fF to sb and sr 1.225 fF to rb, clkd couples 0.241 fF to sl and 0.258 fF to sr, and 0.782 fF to inl and 0.774 fF to inr. The worst twin difference is 0.030 fF in both cells (sl to lq against sr to lqb), against 0.05 fF. The first layout's clkd couplings, 0.48 and 0.74 fF to sl and sr, differed by 0.26 fF.
