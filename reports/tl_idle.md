# Parked clock: idle level and the R2 float

This report gives the parked-clock measurements of the four threshold cells on the schematic (build/views/cdl), made with benches/parked.tcl. It covers the leakage with CLK parked low and parked high, the choice of idle level, and the float case of review finding R2 with and without the bridging nfet.

## Runs

Every run used the same benches/parked.tcl (git blob 9ce0715), which was not yet committed. The work tree also held the uncommitted benches/latch.tcl, benches/margin.tcl, benches/mismatch.tcl, tests/parked.test and, for the last seven runs, tests/margin.test; none of them is read by the parked bench. HEAD moved between runs by a commit that touched only benches/sizing.tcl. Each run simulates all four cells in one ngspice process, and the time is that of ngspice alone.

| Run | Commit | Command | ngspice |
|---|---|---|---|
| tt | afea063 | `signoff sim signoff/study.toml parked --schematic --corner tt_025C_1v80 -j 1 --out build/parked/tt_025C_1v80` | 26 s |
| ss | afea063 | `signoff sim signoff/study.toml parked --schematic --corner ss_100C_1v60 -j 1 --out build/parked/ss_100C_1v60` | 30 s |
| tt, idle high | afea063 | `SIGNOFF_IDLE_CLK=high signoff sim signoff/study.toml parked --schematic --corner tt_025C_1v80 -j 1 --out build/parked/tt_025C_1v80_idle_high` | 29 s |
| ss, idle high | afea063 | the same with `--corner ss_100C_1v60 --out build/parked/ss_100C_1v60_idle_high` | 28 s |
| float runs | afea063 (tt runs, ss 10 ms and ss without the bridge at 100 s), 6e60a65 (the rest) | `SIGNOFF_HEADER=build/parked/nobridge/header_CORNER.spice SIGNOFF_NETLIST=build/parked/nobridge/NETLIST.cdl SIGNOFF_DIR=build/parked/nobridge/RUN SIGNOFF_VDD=VDD SIGNOFF_PARK_MS=MS tclsh benches/parked.tcl` with the four cells | 32 to 46 s |

The float runs take the tt and ss headers that signoff wrote for the first two runs. NETLIST is with_bridge.cdl, the four CDL files joined, or without_bridge.cdl, the same file less its four XMBRIDGE lines. The sf headers are the tt header with the sf model files and `.temp` set to 25 or -40, at 1.8 V; sf is not a sign-off corner of the cells and was run only to find where the float shows. build/parked/runs.txt lists every run with its commit and full command.

## Method

Each run stores a 0 (all inputs low) and a 1 (all inputs high) with one CLK pulse, then parks CLK low or high for 10 ms while every cell steps its inputs through all its states in equal windows (1.25 ms for the tl3 cells, 0.3125 ms for the tl5 cells). A park after a stored 1 starts with every input falling at once, which is the R2 case with CLK high, and a park after a stored 0 starts with every input rising at once. Each cell has VPWR and VPB sources of its own. The supply current of a state is their current averaged over the last quarter of its window. Q holds when it stays within 10% of VDD of its stored rail through the whole park.

The following checks were made on the instrumentation and the numerics.

- Hold switches. Open, each passes VDD / 1e15 ohm from VPWR into inl or inr. Measured through vholdl and vholdr, the two carry at most 0.3 fA per cell with CLK low and 3.3 to 3.8 fA with CLK high, against a least parked current of 4.65 pA at tt (0.08%). The bench subtracts this current from the supply current and fails if it ever exceeds 1% of the least parked current.
- Injection sources. With kl and kr at 0 V their current is zero by construction. The tt deck was run again with the four injection sources and the four hold switches deleted: all 320 state currents agreed with the bench's to within 0.017%, and sl and sr to within 40 pV.
- Tolerance. The same tt deck with `.option abstol=1e-15` changed no state current by more than 0.022%.
- Second method. DC operating points of the bare tl3_111t2_1 at tt with all inputs low gave 10.373 pA with CLK low and a 0 stored, and 4.669 pA with CLK high and a 1 stored. The bench's figures for those states are 10.373 pA and 4.665 pA. tests/parked.test repeats this comparison on a real run, within 2%. The same operating point puts tail at 1.437 V with CLK low.
- Settling. The tt and ss runs were repeated with a 100 s park (the float runs with the bridge), which gives every state at least 3.1 s and costs the same number of time steps. Against those, the 10 ms states of the tl3 cells agree within 0.1% at tt and 0.9% at ss, and those of the tl5 cells within 1.4% at ss. At tt the tl5 states are not settled in their 0.3125 ms windows: they lie 15% below to 3% above the settled currents, the worst case being CLK low with a 0 stored and inputs 01111, reached with all five inputs switching. The means at each level still agree within 1.1% and the worst state within 1.7%, so the printed figures move little (the tt ratio of tl5_22111t4_1 is 1.10 against 1.07 settled, and that of tl5_22111t4_2 is 1.16 against 1.13). The comparison of the last two quarters of each window, which the bench also records, found at most 3.7% and so understates this error.

## Leakage and the idle level

All currents are in pA. The bench prints the two means in nA, as leak_low_nA_CELL and leak_high_nA_CELL. The worst state is the one with the largest current over both levels and both stored values. The ratio over the high mean is what the bench prints with SIGNOFF_IDLE_CLK=high, and the idle-high runs printed the same values.

| Cell | Corner | Holds | Low mean (pA) | High mean (pA) | High / low | Worst (pA) | Worst state | Worst / low mean | Worst / high mean | Largest early-to-settled drift |
|---|---|---|---|---|---|---|---|---|---|---|
| tl3_111t2_1 | tt | 1 | 9.71 | 5.36 | 0.55 | 10.43 | CLK low, 0 stored, 111 | 1.074 | 1.946 | 0.0% |
| tl3_111t2_1 | ss | 1 | 26.72 | 13.56 | 0.51 | 28.04 | CLK low, 1 stored, 111 | 1.049 | 2.068 | 0.1% |
| tl3_211t3_1 | tt | 1 | 9.81 | 5.36 | 0.55 | 10.52 | CLK low, 0 stored, 111 | 1.073 | 1.963 | 0.0% |
| tl3_211t3_1 | ss | 1 | 27.03 | 13.57 | 0.50 | 28.33 | CLK low, 1 stored, 111 | 1.048 | 2.088 | 0.1% |
| tl5_22111t4_1 | tt | 1 | 9.96 | 5.38 | 0.54 | 10.97 | CLK low, 0 stored, 11111 | 1.101 | 2.040 | 3.7% |
| tl5_22111t4_1 | ss | 1 | 27.52 | 13.59 | 0.49 | 28.84 | CLK low, 1 stored, 11111 | 1.048 | 2.122 | 0.5% |
| tl5_22111t4_2 | tt | 1 | 10.78 | 6.20 | 0.57 | 12.48 | CLK low, 0 stored, 11111 | 1.158 | 2.014 | 3.6% |
| tl5_22111t4_2 | ss | 1 | 29.28 | 15.35 | 0.52 | 31.66 | CLK low, 1 stored, 11111 | 1.081 | 2.063 | 0.5% |

Q held in every park, at both corners and both levels. The table gives how far Q moved.

| Cell | Corner | Q low, CLK low / high (V, largest) | Q high, CLK low / high (V, least) | Hold switches, CLK low / high (fA, largest) |
|---|---|---|---|---|
| tl3_111t2_1 | tt | 0.0000 / 0.0087 | 1.8000 / 1.8000 | 0.11 / 3.71 |
| tl3_111t2_1 | ss | 0.0000 / 0.0017 | 1.6000 / 1.5999 | 0.14 / 3.31 |
| tl3_211t3_1 | tt | 0.0000 / 0.0005 | 1.8000 / 1.7999 | 0.15 / 3.73 |
| tl3_211t3_1 | ss | 0.0000 / 0.0062 | 1.6000 / 1.6000 | 0.16 / 3.34 |
| tl5_22111t4_1 | tt | 0.0000 / 0.0006 | 1.7999 / 1.7988 | 0.29 / 3.79 |
| tl5_22111t4_1 | ss | 0.0002 / 0.0039 | 1.6000 / 1.5986 | 0.29 / 3.41 |
| tl5_22111t4_2 | tt | 0.0000 / 0.0003 | 1.7999 / 1.8000 | 0.28 / 3.79 |
| tl5_22111t4_2 | ss | 0.0002 / 0.0163 | 1.5999 / 1.5999 | 0.29 / 3.41 |

CLK parked high leaks about half as much as CLK parked low in every cell at both corners (0.49 to 0.57 of the low mean). The current hardly depends on the inputs: once settled, it moves by less than 1% across the input states of one stored value and level at tt, and by less than 3% at ss. The stored value matters more. At tt a stored 0 draws 15% more than a stored 1 with CLK low and 30% more with CLK high (29% and 58% for tl5_22111t4_2, the drive-2 cell). At ss it is the other way round: a stored 1 draws 8% more with CLK low and 17% more with CLK high (16% and 32% for tl5_22111t4_2). These ratios are from the settled 100 s parks; the tables at the end give every state.

The expectation in the architecture that low is the lower level is therefore not borne out by this schematic. The reference leg does hold tail high with CLK low (1.437 V in tl3_111t2_1 at tt, from the operating point above), but the cell as a whole still draws more with CLK low than with CLK high. Both levels keep Q, so by the rule that the idle level is the lower of the two that keeps Q, the idle level of these cells is high, and the bench's default idle level is high. The locked row holds either way: the worst-over-idle ratio is at most 1.16 with the idle level low and at most 2.12 with it high, against a limit of 10. A clock parked high needs an OR-type clock gate, and the Liberty leakage, the datasheet and the kit comparison take the CLK-high figures. The runs in the tables above were made when the default was low, and the idle-high runs set SIGNOFF_IDLE_CLK=high. The bench does not split the current by device, so the devices that make CLK low the costlier level were not identified.

## The R2 float case

The state is CLK high after a stored 1 with every input low, and is the first state of that park. With the bench's 10 ms park it lasts 1.25 ms (tl3) or 0.3125 ms (tl5). A 100 s park, which costs the same number of time steps, gives the state 12.5 s or 3.1 s and shows where it settles. The sl, sr and supply columns are averages over the last quarter of the window, "Early" is the supply over the quarter before, and Holds is the bench's holds figure for the whole run.

| Corner | Park | Bridge | Cell | sl (V) | sr (V) | Supply (pA) | Early (pA) | Holds | Q least (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 ms | with | tl3_111t2_1 | 0.0000 | 1.800 | 4.66 | 4.66 | 1 | 1.8000 |
| tt | 10 ms | with | tl3_211t3_1 | 0.0000 | 1.800 | 4.66 | 4.67 | 1 | 1.7999 |
| tt | 10 ms | with | tl5_22111t4_1 | -0.0000 | 1.800 | 4.65 | 4.68 | 1 | 1.7988 |
| tt | 10 ms | with | tl5_22111t4_2 | -0.0000 | 1.800 | 4.77 | 4.81 | 1 | 1.8000 |
| tt | 10 ms | without | tl3_111t2_1 | 0.0089 | 1.800 | 4.41 | 4.26 | 1 | 1.7999 |
| tt | 10 ms | without | tl3_211t3_1 | 0.0101 | 1.800 | 4.46 | 4.32 | 1 | 1.7995 |
| tt | 10 ms | without | tl5_22111t4_1 | -0.0174 | 1.800 | 3.70 | 3.17 | 1 | 1.7998 |
| tt | 10 ms | without | tl5_22111t4_2 | -0.0174 | 1.800 | 3.83 | 3.29 | 1 | 1.8000 |
| tt | 100 s | with | tl3_111t2_1 | 0.0000 | 1.800 | 4.67 | 4.67 | 1 | 1.7974 |
| tt | 100 s | with | tl3_211t3_1 | 0.0000 | 1.800 | 4.67 | 4.67 | 1 | 1.7979 |
| tt | 100 s | with | tl5_22111t4_1 | 0.0000 | 1.800 | 4.67 | 4.67 | 1 | 1.7988 |
| tt | 100 s | with | tl5_22111t4_2 | 0.0000 | 1.800 | 4.79 | 4.79 | 1 | 1.7960 |
| tt | 100 s | without | tl3_111t2_1 | 0.0493 | 1.800 | 5.06 | 5.06 | 1 | 1.7994 |
| tt | 100 s | without | tl3_211t3_1 | 0.0336 | 1.800 | 4.84 | 4.84 | 1 | 1.7998 |
| tt | 100 s | without | tl5_22111t4_1 | 0.0173 | 1.800 | 4.72 | 4.72 | 1 | 1.7983 |
| tt | 100 s | without | tl5_22111t4_2 | 0.0173 | 1.800 | 4.84 | 4.84 | 1 | 1.7966 |
| ss | 10 ms | with | tl3_111t2_1 | 0.0000 | 1.600 | 14.53 | 14.53 | 1 | 1.5999 |
| ss | 10 ms | with | tl3_211t3_1 | 0.0000 | 1.600 | 14.53 | 14.53 | 1 | 1.6000 |
| ss | 10 ms | with | tl5_22111t4_1 | -0.0000 | 1.600 | 14.55 | 14.58 | 1 | 1.5986 |
| ss | 10 ms | with | tl5_22111t4_2 | -0.0000 | 1.600 | 17.38 | 17.41 | 1 | 1.5999 |
| ss | 10 ms | without | tl3_111t2_1 | 0.0006 | 1.600 | 14.63 | 14.63 | 1 | 1.5994 |
| ss | 10 ms | without | tl3_211t3_1 | 0.0004 | 1.600 | 14.61 | 14.61 | 1 | 1.5987 |
| ss | 10 ms | without | tl5_22111t4_1 | 0.0003 | 1.600 | 14.65 | 14.58 | 1 | 1.5998 |
| ss | 10 ms | without | tl5_22111t4_2 | 0.0003 | 1.600 | 17.48 | 17.40 | 1 | 1.6000 |
| ss | 100 s | with | tl3_111t2_1 | 0.0000 | 1.600 | 14.65 | 14.65 | 1 | 1.5998 |
| ss | 100 s | with | tl3_211t3_1 | 0.0000 | 1.600 | 14.65 | 14.65 | 1 | 1.5998 |
| ss | 100 s | with | tl5_22111t4_1 | 0.0000 | 1.600 | 14.65 | 14.65 | 1 | 1.5999 |
| ss | 100 s | with | tl5_22111t4_2 | 0.0000 | 1.600 | 17.48 | 17.48 | 1 | 1.6000 |
| ss | 100 s | without | tl3_111t2_1 | 0.0006 | 1.600 | 14.75 | 14.75 | 1 | 1.5991 |
| ss | 100 s | without | tl3_211t3_1 | 0.0004 | 1.600 | 14.72 | 14.72 | 1 | 1.5995 |
| ss | 100 s | without | tl5_22111t4_1 | 0.0003 | 1.600 | 14.69 | 14.69 | 1 | 1.5984 |
| ss | 100 s | without | tl5_22111t4_2 | 0.0003 | 1.600 | 17.52 | 17.52 | 1 | 1.5957 |
| sf -40 C | 100 s | with | tl3_111t2_1 | 0.0000 | 1.800 | 4.13 | 4.13 | 1 | 1.7998 |
| sf -40 C | 100 s | with | tl3_211t3_1 | 0.0000 | 1.800 | 4.13 | 4.13 | 1 | 1.7997 |
| sf -40 C | 100 s | with | tl5_22111t4_1 | 0.0000 | 1.800 | 4.13 | 4.13 | 1 | 1.7997 |
| sf -40 C | 100 s | with | tl5_22111t4_2 | 0.0000 | 1.800 | 4.15 | 4.15 | 1 | 1.7999 |
| sf -40 C | 100 s | without | tl3_111t2_1 | 0.2360 | 1.800 | 14.56 | 14.56 | 1 | 1.7970 |
| sf -40 C | 100 s | without | tl3_211t3_1 | 0.2080 | 1.800 | 7.74 | 7.74 | 1 | 1.7967 |
| sf -40 C | 100 s | without | tl5_22111t4_1 | 0.1493 | 1.800 | 4.25 | 4.25 | 1 | 1.7970 |
| sf -40 C | 100 s | without | tl5_22111t4_2 | 0.1493 | 1.800 | 4.26 | 4.26 | 1 | 1.7983 |
| sf 25 C | 100 s | without | tl3_111t2_1 | 0.0064 | 1.800 | 9.58 | 9.58 | 1 | 1.7983 |
| sf 25 C | 100 s | without | tl3_211t3_1 | 0.0048 | 1.800 | 9.55 | 9.55 | 1 | 1.7986 |
| sf 25 C | 100 s | without | tl5_22111t4_1 | 0.0027 | 1.800 | 9.51 | 9.51 | 1 | 1.7975 |
| sf 25 C | 100 s | without | tl5_22111t4_2 | 0.0027 | 1.800 | 10.46 | 10.46 | 1 | 1.7973 |

Without the bridging nfet this schematic does not reproduce the R2 failure at tt or ss. sl settles at 17 to 49 mV at tt and below 1 mV at ss, the supply current of the state rises by at most 9% over the bridged cell, and Q holds. At the 10 ms park the node is still moving at the end of the window at tt (the early and settled currents differ, and sl has reached only 9 to 10 mV of its final 34 to 49 mV in the tl3 cells), so the default park does not show the settled float. sl floats visibly only at the sf corner at -40 C, where nfets leak least against pfets: it settles at 0.15 to 0.24 V and tl3_111t2_1 draws 14.6 pA instead of 4.1 pA. Q still holds there, and the ratio printed for that run is 1.89 (tl3_111t2_1). With the bridge, sl stays within 0.1 mV of ground in every run, at every corner and park length.

The figures of R2 (sl at about 0.66 V and 1.66 uA) were therefore not reproduced. They come from the independent schematic run, whose netlist was not available here, so the difference was not traced.

## Limits of these measurements

- The 10 ms park gives each state only 10 ms divided by the number of states. A float that settles more slowly, as the bridgeless R2 state does at tt, is measured before it settles. A longer park (SIGNOFF_PARK_MS) costs no more time steps and would catch it.
- At tt the tl5 states are not settled within their 0.3125 ms windows (up to 15% off a 100 s park, see Method). A park of 1 s or more settles them at the same cost in time steps, but the locked row names 10 ms.
- Only tt and ss were run as sign-off corners. The sf runs are a side check that keeps the typical resistor and capacitor models of the tt header.
- Q was judged with a 5 fF load only, and the inputs switch with 100 ps edges.
- The parked bench has no `at` point in study.toml. Where signoff sets no SIGNOFF_CLK_SLEW_NS, the store pulses use the bench's default of 0.01 ns; the runs did not record which slew applied.
- The run folders under build/parked, which hold every deck, log and CSV table cited here, are not kept in git (build/ is ignored).

## Leakage in every input state

Currents in pA, averaged over the last quarter of each state's window, from the tt and ss runs above (10 ms parks). Columns name the corner, the CLK level and the stored value. Inputs are listed first input first (A, B, C, D, E). The tt columns of the tl5 cells are not settled (see Method); the settled values are in build/parked/nobridge/tt_with_100s/parked_states.csv.

### tl3_111t2_1

| Inputs | tt low, 0 | tt low, 1 | tt high, 0 | tt high, 1 | ss low, 0 | ss low, 1 | ss high, 0 | ss high, 1 |
|---|---|---|---|---|---|---|---|---|
| 000 | 10.37 | 8.98 | 6.06 | 4.66 | 25.29 | 27.43 | 12.51 | 14.53 |
| 001 | 10.40 | 9.01 | 6.05 | 4.66 | 25.58 | 27.71 | 12.51 | 14.65 |
| 010 | 10.40 | 9.01 | 6.06 | 4.66 | 25.58 | 27.71 | 12.51 | 14.65 |
| 011 | 10.41 | 9.02 | 6.05 | 4.66 | 25.76 | 27.90 | 12.51 | 14.65 |
| 100 | 10.40 | 9.01 | 6.06 | 4.66 | 25.58 | 27.71 | 12.51 | 14.65 |
| 101 | 10.41 | 9.02 | 6.05 | 4.66 | 25.76 | 27.90 | 12.51 | 14.65 |
| 110 | 10.41 | 9.02 | 6.06 | 4.66 | 25.76 | 27.90 | 12.40 | 14.65 |
| 111 | 10.43 | 9.04 | 6.06 | 4.66 | 25.91 | 28.04 | 12.40 | 14.65 |

### tl3_211t3_1

| Inputs | tt low, 0 | tt low, 1 | tt high, 0 | tt high, 1 | ss low, 0 | ss low, 1 | ss high, 0 | ss high, 1 |
|---|---|---|---|---|---|---|---|---|
| 000 | 10.48 | 9.09 | 6.06 | 4.66 | 25.66 | 27.79 | 12.51 | 14.53 |
| 001 | 10.49 | 9.10 | 6.06 | 4.66 | 25.84 | 27.98 | 12.51 | 14.65 |
| 010 | 10.49 | 9.10 | 6.06 | 4.66 | 25.84 | 27.98 | 12.51 | 14.65 |
| 011 | 10.51 | 9.12 | 6.06 | 4.66 | 25.98 | 28.12 | 12.51 | 14.65 |
| 100 | 10.51 | 9.12 | 6.06 | 4.66 | 25.98 | 28.12 | 12.51 | 14.65 |
| 101 | 10.52 | 9.13 | 6.05 | 4.66 | 26.10 | 28.23 | 12.51 | 14.65 |
| 110 | 10.52 | 9.13 | 6.06 | 4.66 | 26.10 | 28.23 | 12.51 | 14.65 |
| 111 | 10.52 | 9.13 | 6.05 | 4.66 | 26.19 | 28.33 | 12.40 | 14.65 |

### tl5_22111t4_1

| Inputs | tt low, 0 | tt low, 1 | tt high, 0 | tt high, 1 | ss low, 0 | ss low, 1 | ss high, 0 | ss high, 1 |
|---|---|---|---|---|---|---|---|---|
| 00000 | 10.87 | 9.49 | 6.04 | 4.65 | 26.08 | 28.17 | 12.51 | 14.55 |
| 00001 | 10.75 | 9.03 | 6.06 | 4.67 | 26.22 | 28.36 | 12.54 | 14.56 |
| 00010 | 10.87 | 9.33 | 6.05 | 4.68 | 26.21 | 28.36 | 12.53 | 14.56 |
| 00011 | 10.41 | 9.00 | 6.10 | 4.68 | 26.34 | 28.48 | 12.53 | 14.56 |
| 00100 | 10.88 | 9.48 | 6.05 | 4.69 | 26.21 | 28.35 | 12.53 | 14.60 |
| 00101 | 10.76 | 9.01 | 6.07 | 4.68 | 26.34 | 28.48 | 12.52 | 14.64 |
| 00110 | 10.88 | 9.34 | 6.05 | 4.68 | 26.33 | 28.47 | 12.52 | 14.67 |
| 00111 | 10.40 | 8.99 | 6.11 | 4.70 | 26.43 | 28.57 | 12.58 | 14.65 |
| 01000 | 10.89 | 9.49 | 6.05 | 4.70 | 26.33 | 28.46 | 12.53 | 14.71 |
| 01001 | 10.77 | 9.01 | 6.07 | 4.70 | 26.43 | 28.57 | 12.53 | 14.65 |
| 01010 | 10.89 | 9.35 | 6.06 | 4.69 | 26.42 | 28.57 | 12.52 | 14.66 |
| 01011 | 10.40 | 8.99 | 6.06 | 4.70 | 26.52 | 28.65 | 12.54 | 14.66 |
| 01100 | 10.90 | 9.50 | 6.05 | 4.68 | 26.42 | 28.56 | 12.52 | 14.68 |
| 01101 | 10.77 | 9.01 | 6.06 | 4.70 | 26.51 | 28.65 | 12.53 | 14.66 |
| 01110 | 10.77 | 9.35 | 6.05 | 4.69 | 26.50 | 28.65 | 12.52 | 14.66 |
| 01111 | 9.14 | 8.99 | 6.20 | 4.69 | 26.59 | 28.72 | 12.69 | 14.66 |
| 10000 | 10.89 | 9.56 | 6.05 | 4.69 | 26.33 | 28.44 | 12.52 | 14.72 |
| 10001 | 10.77 | 9.02 | 6.06 | 4.70 | 26.43 | 28.57 | 12.53 | 14.65 |
| 10010 | 10.89 | 9.35 | 6.06 | 4.69 | 26.42 | 28.57 | 12.52 | 14.66 |
| 10011 | 10.40 | 8.99 | 6.06 | 4.70 | 26.52 | 28.65 | 12.54 | 14.66 |
| 10100 | 10.90 | 9.50 | 6.05 | 4.68 | 26.42 | 28.56 | 12.52 | 14.68 |
| 10101 | 10.77 | 9.01 | 6.06 | 4.70 | 26.51 | 28.65 | 12.53 | 14.66 |
| 10110 | 10.90 | 9.35 | 6.05 | 4.69 | 26.50 | 28.65 | 12.52 | 14.66 |
| 10111 | 10.40 | 8.99 | 6.06 | 4.69 | 26.59 | 28.72 | 12.54 | 14.66 |
| 11000 | 10.91 | 9.52 | 6.05 | 4.70 | 26.50 | 28.65 | 12.52 | 14.69 |
| 11001 | 10.78 | 9.01 | 6.06 | 4.69 | 26.58 | 28.72 | 12.52 | 14.66 |
| 11010 | 10.91 | 9.36 | 6.05 | 4.68 | 26.57 | 28.72 | 12.52 | 14.67 |
| 11011 | 10.40 | 8.99 | 6.06 | 4.69 | 26.65 | 28.79 | 12.51 | 14.67 |
| 11100 | 10.91 | 9.53 | 6.05 | 4.68 | 26.57 | 28.72 | 12.45 | 14.67 |
| 11101 | 10.79 | 9.01 | 6.06 | 4.69 | 26.64 | 28.79 | 12.40 | 14.67 |
| 11110 | 10.92 | 9.36 | 6.05 | 4.68 | 26.64 | 28.78 | 12.41 | 14.66 |
| 11111 | 10.97 | 8.97 | 6.25 | 4.68 | 26.73 | 28.84 | 12.56 | 14.67 |

### tl5_22111t4_2

| Inputs | tt low, 0 | tt low, 1 | tt high, 0 | tt high, 1 | ss low, 0 | ss low, 1 | ss high, 0 | ss high, 1 |
|---|---|---|---|---|---|---|---|---|
| 00000 | 12.39 | 9.61 | 7.56 | 4.77 | 26.77 | 31.00 | 13.20 | 17.38 |
| 00001 | 12.26 | 9.16 | 7.57 | 4.79 | 26.91 | 31.19 | 13.23 | 17.39 |
| 00010 | 12.38 | 9.45 | 7.57 | 4.81 | 26.90 | 31.19 | 13.22 | 17.39 |
| 00011 | 11.92 | 9.12 | 7.62 | 4.80 | 27.03 | 31.30 | 13.22 | 17.39 |
| 00100 | 12.39 | 9.60 | 7.57 | 4.81 | 26.90 | 31.18 | 13.22 | 17.43 |
| 00101 | 12.27 | 9.14 | 7.59 | 4.81 | 27.03 | 31.30 | 13.22 | 17.47 |
| 00110 | 12.39 | 9.46 | 7.56 | 4.81 | 27.02 | 31.30 | 13.21 | 17.50 |
| 00111 | 11.92 | 9.11 | 7.62 | 4.82 | 27.12 | 31.40 | 13.27 | 17.48 |
| 01000 | 12.40 | 9.61 | 7.56 | 4.83 | 27.02 | 31.29 | 13.22 | 17.54 |
| 01001 | 12.28 | 9.13 | 7.59 | 4.82 | 27.12 | 31.40 | 13.23 | 17.48 |
| 01010 | 12.40 | 9.47 | 7.57 | 4.81 | 27.11 | 31.39 | 13.21 | 17.49 |
| 01011 | 11.92 | 9.11 | 7.58 | 4.82 | 27.21 | 31.48 | 13.23 | 17.49 |
| 01100 | 12.41 | 9.62 | 7.57 | 4.81 | 27.11 | 31.38 | 13.21 | 17.50 |
| 01101 | 12.28 | 9.13 | 7.57 | 4.82 | 27.20 | 31.48 | 13.22 | 17.49 |
| 01110 | 12.29 | 9.47 | 7.57 | 4.81 | 27.19 | 31.47 | 13.21 | 17.49 |
| 01111 | 10.66 | 9.11 | 7.72 | 4.81 | 27.29 | 31.55 | 13.38 | 17.49 |
| 10000 | 12.40 | 9.68 | 7.56 | 4.81 | 27.02 | 31.27 | 13.22 | 17.55 |
| 10001 | 12.28 | 9.14 | 7.58 | 4.82 | 27.12 | 31.40 | 13.22 | 17.48 |
| 10010 | 12.40 | 9.47 | 7.57 | 4.81 | 27.11 | 31.39 | 13.21 | 17.49 |
| 10011 | 11.91 | 9.11 | 7.58 | 4.82 | 27.21 | 31.48 | 13.23 | 17.49 |
| 10100 | 12.41 | 9.62 | 7.57 | 4.81 | 27.11 | 31.38 | 13.21 | 17.50 |
| 10101 | 12.29 | 9.13 | 7.57 | 4.82 | 27.20 | 31.48 | 13.22 | 17.49 |
| 10110 | 12.41 | 9.47 | 7.57 | 4.81 | 27.19 | 31.47 | 13.21 | 17.49 |
| 10111 | 11.91 | 9.11 | 7.58 | 4.81 | 27.28 | 31.55 | 13.23 | 17.49 |
| 11000 | 12.42 | 9.64 | 7.57 | 4.82 | 27.19 | 31.47 | 13.21 | 17.52 |
| 11001 | 12.30 | 9.13 | 7.57 | 4.81 | 27.27 | 31.55 | 13.21 | 17.49 |
| 11010 | 12.42 | 9.48 | 7.57 | 4.80 | 27.26 | 31.54 | 13.21 | 17.50 |
| 11011 | 11.92 | 9.11 | 7.58 | 4.81 | 27.34 | 31.61 | 13.20 | 17.49 |
| 11100 | 12.43 | 9.65 | 7.57 | 4.80 | 27.26 | 31.54 | 13.14 | 17.49 |
| 11101 | 12.30 | 9.13 | 7.57 | 4.81 | 27.34 | 31.61 | 13.09 | 17.49 |
| 11110 | 12.44 | 9.48 | 7.57 | 4.80 | 27.33 | 31.61 | 13.10 | 17.49 |
| 11111 | 12.48 | 9.09 | 7.77 | 4.80 | 27.42 | 31.66 | 13.25 | 17.50 |
