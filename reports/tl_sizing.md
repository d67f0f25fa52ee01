# Threshold cell sizing at block yield

This study sizes the schematic of the four threshold cells before any layout is drawn. Its target comes from block yield: a cell whose flip offset lies k sigma from zero computes a wrong value for ever with probability 2Q(k), and the locked rows hold sigma over mean of the flip offset in each sense at or below 0.14 (5.5 sigma with 90% confidence from 30 samples) at ss_100C_1v60 with a 0.5 ns CLK edge.

No size reached that target for every cell. The chosen sizes, a 4.0/0.30 sense pair with the first sizes everywhere else, meet every margin, logic and parked row at tt and ss and at CLK slews of 0.01, 0.5 and 1.5 ns, and improve the flip spread of every cell, but the flip rows stay open. tl3_111t2_1 comes closest, at 0.157 in its high sense, and the tl5 cells stand at 0.26 to 0.35. The sections below give the figures, the device groups that set them, and what the cells would take.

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

Gate area is the sum of W L over every finger of the cell. Sites are a first estimate from the device list (`sizing::sites`): each finger takes a 0.46 um column plus its length past 0.15 um, nfets in one row along the lower half and pfets along the upper, each device group starting after an empty column. Stacking the narrow leg fingers or sharing diffusion would make the cells narrower, so the layout will set the real figure; the estimate only ranks the points. Clk-to-Q is the slowest of each Q edge over the minterms at T and T - 1, and the energy is the mean supply energy of one evaluation cycle with Q toggling, both from the evaluate bench at tt with a 10 ps edge, without mismatch. The worst sigma over mean of the two senses at ss with the 0.5 ns edge, 100 samples (the chosen point: 300).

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
