# flint12t

flint12t is a SKY130 standard-cell library of clocked threshold-logic cells, drawn on a 12-track row of its own together with the row cells that OpenROAD needs. A threshold cell latches Q = 1 on the rising clock edge when the weighted sum of its inputs reaches its threshold T. The weights are the widths of the input transistors. Every view of a cell is generated from one spec line and the row template by Tcl that Magic runs in batch mode.

## The row

| Item | Value |
|---|---|
| Site | flint12t, 0.46 um by 4.08 um (12 tracks of 0.34 um), CLASS CORE, SYMMETRY Y |
| Rails | met1, 0.48 um wide, VGND centred on y = 0 and VPWR on y = 4.08 |
| Signal pins | li1, centred on the site grid (x = 0.23 + 0.46 k, y = 0.17 + 0.34 j) |
| Wells | n-well above the midline (y = 2.04), 0.19 um past the top and side edges, so flipped rows merge |
| Implants | nsdm below and psdm above the midline, across the full cell width |
| Devices | sky130_fd_pr__nfet_01v8 pull-downs, sky130_fd_pr__pfet_01v8_hvt pull-ups, L = 0.15 um |
| Taps | none in logic cells, only in flint12t__tap_1 |

Every invariant is defined once in template/flint12t.tcl. Magic, the CDL and LEF writers, the spec check and the Python side (through tclsh, because the system Python has no tkinter) all read it from there.

## Cells

| Cell | Function | Size | Pins |
|---|---|---|---|
| flint12t__inv_1 | Y = !A | 3 sites, 5.63 um2 | A, Y, VPWR, VGND, VPB, VNB |
| flint12t__buf_2 | X = A | 7 sites, 13.14 um2 | A, X, VPWR, VGND, VPB, VNB |
| flint12t__clkbuf_4 | X = A, rise and fall delay balanced at an 80 fF load | 8 sites, 15.01 um2 | A, X, VPWR, VGND, VPB, VNB |
| flint12t__tl3_111t2_1 | Q takes A + B + C >= 2 (the majority of three) at the rising CLK edge | 59 sites, 110.73 um2 | A, B, C, CLK, Q, VPWR, VGND, VPB, VNB |
| flint12t__tl3_211t3_1 | Q takes 2A + B + C >= 3, that is A & (B \| C), at the rising CLK edge | 59 sites, 110.73 um2 | A, B, C, CLK, Q, VPWR, VGND, VPB, VNB |
| flint12t__tap_1 | ties the n-well to VPWR and the substrate to VGND | 1 site | VPWR, VGND |
| flint12t__fill_1 | n-well, rails and implants | 1 site | VPWR, VGND, VPB, VNB |

The areas are signoff's lvs figures in the run on commit 8e090fa, and in the run on commit da3b78f for the threshold cells. Cells that are listed in the spec but not built yet are on signoff/pending. You must place flint12t__tap_1 in every row, no farther than 15 um from any cell (the kit's tap distance), because logic cells have no well ties. The tap keeps its implant islands 0.38 um off the midline and bands of the neighbours' implants along both rails, so any row cell abuts it in either flip.

## Using the library in OpenROAD

Read the kit's technology LEF first, then the site LEF, then the cells. The site LEF adds the flint12t site to the kit's layers, and every cell names that site.

```
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef lef/flint12t_site.lef
foreach lef [glob lef/flint12t__*.lef] {
    read_lef $lef
}
```

Make the rows with `initialize_floorplan -site flint12t`, which alternates N and FS rows. Set the tracks below with `make_tracks`, each layer offset by half its pitch from the die origin (template/flint12t.tcl holds them as `flint12t::tracks`). Keep the core corner on a multiple of 0.46 um in x and 0.34 um in y, so that the li1 pins fall on the li1 and met2 tracks in every orientation.

| Layer | Pitch in x | Pitch in y |
|---|---|---|
| li1 | 0.46 um | 0.34 um |
| met1 | 0.34 um | 0.34 um |
| met2 | 0.46 um | 0.46 um |
| met3 | 0.68 um | 0.68 um |
| met4 | 0.92 um | 0.92 um |
| met5 | 3.40 um | 3.40 um |

Taps stand in aligned columns every 60 sites (27.60 um) in every row, and flint12t__tap_1 is both the tap and the end cap at each end of a row. Do not use OpenROAD's tapcell for this, because it staggers neighbouring rows by 30 sites and halves the pitch in the first and last rows. Once the rows exist, and before placement, source block/taps.tcl and call its proc:

```
source block/taps.tcl
flint12t::place_tap_columns
```

It places a FIRM tap at every 60th site counted from the leftmost row origin and at the first and last site of every row, names them TAP_ROW_SITE and returns their count. Its optional arguments are the master, the pitch in sites and the name prefix. Make the core 60 k + 1 sites wide, so that the last column falls on the pitch. A logic cell is at most 59 sites wide and fits between two columns.

Fill the gaps with fill_1 after placement, so that the n-well stays continuous, and then tie the body pins to the supplies, VPB (n-well) to VPWR and VNB (p-well) to VGND:

```
filler_placement flint12t__fill_1
add_global_connection -net VPWR -pin_pattern {^VP(WR|B)$} -power
add_global_connection -net VGND -pin_pattern {^V(GND|NB)$} -ground
global_connect
```

### Pin-access test

`make pinaccess` runs tests/pinaccess.tcl. It places every logic cell named in signoff/flint12t.toml as N and FN in an N row and as S and FS in the FS row above, between tap columns from block/taps.tcl, and gives every signal pin a port of its own. OpenROAD then routes the block with global_route and detailed_route on met1 to met5, with one thread, seed 1 and at most 20 passes. The power grid is not routed, because the test needs only the signal routes and the router treats the rails as fixed shapes. A cell wider than 59 sites fails, and it is still placed over the tap columns it covers (which are left out) so that its pins are tested.

Detailed routing stops at the first pins that have no access point (DRT-0073). The test then leaves those pins off in a next round and routes again until a round gets past pin access, so every such pin is reported. The last round fails on any of the following.

| Check | Fails when |
|---|---|
| Log | an error, a DRT warning other than DRT-0349, a count of pins with no access point or of violations that is missing, unreadable or above 0, or no end of detailed routing |
| OpenROAD | the exit status is not 0 |
| DRC report | it is missing, holds a line of no known kind, or holds a count other than the log's |
| Routed DEF | it is missing or cut short, or a signal net does not join exactly its port and its instance pin, has no routed wire, or has no connected set of wires and vias that touches both the port's shape and the pin's shape on their layers |

Each run has its own folder under build/pinaccess, with one folder a round that holds the netlist, the setup, the OpenROAD log, the DRC report and the routed DEF. The test prints one line for each cell and orientation. `make pinaccess-fault` copies the tree to a run folder, applies tests/faults/pin_strap_c.patch (a met1 strap over pin C of tl3_111t2_1), rebuilds that cell's abstract there and runs the same test, which must fail on pin C. `make test` runs both.

On the second layout (commit 9cbe4be) every pin of every row cell routes in N, FN, S and FS, in 14 s on two cores (`taskset -c 6,7`), and the fault run reports pin C of tl3_111t2_1 with no access point in all four orientations. On the first drawn tl3 cells (commit 49eccf3) pins C and CLK had no access point, and both cells were wider than 59 sites.

### Front-end rule test

`make feol` runs tests/feol.tcl. Magic writes each cell named in signoff/flint12t.toml to GDS, and KLayout places it twice between two taps, as N and FN in an N row and as FS and S in the FS row above, one pair of rows a cell. The kit's KLayout deck sky130A.lydrc then checks the rows with its front-end section switched on, in a copy made outside the repository for each run. The test prints each rule that has items with their count, cell and first place, and fails on any item. It also fails when Magic, KLayout or the report gives out, or when the report lacks rule poly.7, which only the front-end section codes.

The test stands in for signoff's drc and abutment checks on the front-end rules, because signoff runs the kit's sky130A_mr.drc, which has no poly.7 (the least extension of diffusion beyond a gate, 0.25 um). Each run has its own folder under build/feol.

## Spec lines

specs/flint12t.cells holds one line a cell: the name without the library prefix, the kind, weights;T (a dash for every kind but tl) and the drive. For tap and fill the last field is the width in sites. A threshold cell is named tlN_WEIGHTStT_DRIVE, so `tl3_211t3_1  tl  2,1,1;3  1` is Q <= 2A + B + C >= 3 at drive 1. An optional `wf=UM` field sets the weight finger width.

The spec check refuses the whole file, before any step writes, at the first line that breaks one of these limits:

| Limit | Value |
|---|---|
| Inputs of a threshold cell | 1 to 5, each weight a positive integer |
| T | 1 to the sum of the weights |
| Drive | 1, 2 or 4, and 8 for clkbuf (the core lists clkbuf_8) |
| Weight finger | at least 0.42 um, because libs.tech/combined has no nfet_01v8 model below it |
| Kind | inv, buf, clkbuf, tl, tap, fill, tiehi, tielo |
| Kit | $PDK (sky130A) must be installed under $PDK_ROOT |

The message names the file, the line and the limit.

## Set-up

A fresh Debian machine needs these packages before `make test`: `apt-get install tcl tcllib make patch mawk python3 python3-venv`. .ci/run installs any of them that is missing. Magic, Netgen, ngspice, KLayout, `signoff` and the sky130A kit under $PDK_ROOT come with the machine image, and no package registry serves them. The first `make test` creates the Python venv in .venv from requirements.txt and makes it again whenever requirements.txt changes.

## Build and test

```
make          # build every view under build/
make test     # build, run the unit tests, the coupling check and the CLK width bench, then signoff run signoff/flint12t.toml
```

`make test` needs `signoff`, the project's sign-off command, which is installed on the machine image. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints. `make views` copies build/views into the committed folders cdl/, lef/, lib/ and verilog/. CI never runs it, so signoff's rebuilt check compares what was committed with what was just built.

| Step | Command | Writes |
|---|---|---|
| Spec check | tclsh gen/spec.tcl | nothing, or an error naming the file, line and limit |
| Schematic | tclsh gen/cdl.tcl | build/views/cdl/CELL.cdl |
| Layout | magic -dnull, gen/flint.tcl | build/mag/CELL.mag |
| Abstract | magic -dnull, gen/lef.tcl | build/views/lef/CELL.lef and flint12t_site.lef |
| Extraction | signoff extract | build/extracted/CELL.spice |
| Characterisation | tclsh char/char.tcl, ngspice | build/char/CORNER/CELL/cell.lib |
| Threshold screening, at tt | tclsh char/tl.tcl screen, ngspice | build/char/tt_025C_1v80/CELL/screen.txt |
| Threshold characterisation | tclsh char/tl.tcl, ngspice | build/char/CORNER/CELL/cell.lib |
| Liberty | tclsh char/char.tcl library | build/views/lib/flint12t__CORNER.lib |
| Verilog | tclsh gen/verilog.tcl, sta | build/views/verilog/CELL.v |

The device list (gen/devices.tcl) is the single source of the schematic. The CDL writer prints it and the painter places it, and neither reads the other, so LVS compares two renderings of the same list. A bad spec line stops every step before it writes, and no partial view is left behind.

## Timing views

The Liberty files in lib/ come from the library's own ngspice runs on the netlists that `signoff extract` writes, with the kit's libs.tech/combined models. There is one library per corner.

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |

The cells are characterised, and their decision is simulated by the benches, at these two corners only, and tl3_211t3_1 needs the input drivers that Driving the threshold inputs gives. The fast corner (ff, 1.95 V, -40 C) is planned and not characterised yet, and no skewed corner (sf, fs) is characterised. Outside the two corners tl3_211t3_1 fails: it latches A&B and A&C (sum = T) as 0 at sf, 1.60 V, -40 C with buf_2 on its inputs and no wire, and with inv_1 through 0 to 20 fF, and at ss, 1.60 V, -40 C and ff, 1.95 V, -40 C with inv_1 through 0 to 10 fF (the drivers bench on commit 953114b with the kit's models at those corners, reports/misses.md).

Units and thresholds are the kit's: ns, pF, pJ for internal energy and nW for leakage, delays between 50% points and slews from 20% to 80%. The input is a straight ramp that lasts slew / 0.6. Each table has 11 slews by 7 loads. The slews run from 0.01 ns to 1.5 ns in steps of 1.745 times, with one more point between 0.86 ns and 1.5 ns, and keep every other slew of the kit's index from 0.0531 ns on. The loads grow geometrically from 0.5 fF to the cell's largest load, 0.14 pF for each drive-1 inverter that its output stage is worth (0.14, 0.28 and 0.36 pF for inv_1, buf_2 and clkbuf_4), which is also its max_capacitance.

The slews are denser than the kit's seven because inv_1's fall delay bends sharply at slow input edges and light loads. It is 38 ps at a 0.28 ns slew and -18 ps at 1.5 ns, with the lightest load at tt, so the output starts to fall before the input reaches half swing. `tclsh char/between.tcl reports/interpolation.md` simulates every cell at both corners at the geometric midpoints between grid points and compares the result with what OpenSTA interpolates from the Liberty there. On the kit's seven slews (the study on commit 6f9173a), 2 of the 24 tables (inv_1 cell_fall at tt and ss) missed the usual bar of 5% or 2 ps at 11 of 36 midpoints. On the present grid (reports/interpolation.md, on commit 6e73cf5), 23 of 24 tables meet it at all 60 midpoints. inv_1 cell_fall at tt misses it at one point, a 1.31 ns slew into 2 fF, where interpolation is 2.3 ps (5.5%) early. The study is not part of CI. It took 86 s on one core.

One ngspice process covers a cell at a corner, one thread, in its own folder under build/char/CORNER/CELL. A .control loop runs one transient per grid point, 77 in all, with the input rising and then falling, so each point gives both edges. Each transient runs 2,000 steps, and both windows last long enough for the output to settle. The characteriser refuses a point whose output ends more than 2% of VDD from its rail. It prints its transient count and time for each cell and corner.

| Figure | How it is taken |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | by the output edge, at every grid point |
| rise_power, fall_power | supply energy from VPWR and VPB over the edge's window, less leakage over the window, less C VDD^2 of the load on a rising output. A falling output draws almost nothing, and the charge that the input pushes back into VPWR makes many fall_power entries slightly negative |
| rise_capacitance, fall_capacitance | charge from the input source over VDD, at the reference point below; capacitance is their mean |
| leakage_power | DC in each input state, VDD times the current from VPWR and VPB, with gmin at 1e-18 S; cell_leakage_power is the mean of the two states |
| area | the LEF's SIZE |
| max_transition | 1.5 ns on the input, the greatest table slew on the output |

The Verilog models of the combinational cells carry the tt Liberty's cell_rise and cell_fall as one specify path, read at the reference point of a 0.0531 ns input slew (the fourth slew) and the third load of the cell's grid (3.27 fF for inv_1). For these cells gen/verilog.tcl runs OpenSTA's `report_dcalc` on a one-instance netlist at that point, and refuses a report that was read at any other slew or load. Because the point lies on the grid, the delay is the table entry, which tests/verilog.test checks against the Liberty text.

Reference-point figures from lib/, as built on commit 6e73cf5:

| Cell | Corner | A capacitance | Rise delay | Fall delay | Leakage |
|---|---|---|---|---|---|
| inv_1 | tt | 2.57 fF | 65.9 ps | 38.9 ps | 1.46 pW |
| buf_2 | tt | 1.95 fF | 102.0 ps | 139.0 ps | 4.23 pW |
| clkbuf_4 | tt | 2.28 fF | 114.4 ps | 140.7 ps | 5.41 pW |
| inv_1 | ss | 2.52 fF | 85.4 ps | 52.4 ps | 5.35 pW |
| buf_2 | ss | 1.91 fF | 155.9 ps | 202.6 ps | 9.57 pW |
| clkbuf_4 | ss | 2.24 fF | 178.4 ps | 197.8 ps | 15.62 pW |

signoff's logic, liberty and arcs checks judge these views. arcs simulates delays, slews, pin capacitance, leakage and the sum of rise and fall energy again. The split of energy between the edges, max_transition and the reference capacitance are checked by tests/char.test against the run's own log. In the build on commit 6e73cf5 the rising output drew 1.017 (inv_1) and 1.015 (buf_2) times C VDD^2 at the largest load and a 0.01 ns input slew, and the falling output less than 0.05 times.

### Threshold cells

The threshold cells are characterised by `tclsh char/tl.tcl`, on the same extracted netlists and models, in two steps. A screening run at tt (build/char/tt_025C_1v80/CELL/screen.txt) picks the side states, and each corner reuses its picks.

| Screened at tt | How |
|---|---|
| Moves | Every move between two minterms on opposite sides of T, with the moving inputs swept together at DC (CLK high, inl and inr held at VPWR). The move's crossing is the share of the swing at which the left network's current passes the reference's. |
| Setup and hold moves | For each input, edge and constraint: the single-input move with the latest crossing for setup (the earliest for hold), and the three latest (earliest) moves of several inputs |
| Clk-to-Q arcs | The slowest and the fastest minterm of each Q edge, from clk-to-Q after the opposite stored value at a 0.0531 ns CLK slew and a 3.27 fF load |
| Pulse widths | For the high width, the slowest minterm of each edge after the opposite stored value. For the low width, the pair with the slowest decision after a 0.8 ns low phase, for each sense, among every minterm at T or T - 1 after each minterm of the other result |

Each corner then writes these groups:

| Liberty group | How it is taken |
|---|---|
| ff | clocked_on CLK, next_state the threshold function as a sum of products, such as (A&B)\|(A&C)\|(B&C) |
| cell_rise, cell_fall, rise_transition, fall_transition | rising_edge arcs from CLK, one for the slowest and one for the fastest minterm of each Q edge, each with its minterm as `when`. Seven CLK slews (the kit's, 0.01 to 1.5 ns) by the seven loads of a drive-1 output |
| rise_power, fall_power on Q | supply energy of the CLK-high half of the cycle in which Q rises (falls) at the slow arc's minterm, less leakage over that half and, on a rise, C VDD^2 of the load |
| rise_power, fall_power on CLK | supply energy of the CLK-high and CLK-low halves of a cycle in which Q stands, the mean of both stored values, less leakage, at the seven CLK slews and the least load. The low half holds the precharge of inl and inr, most of the cell's energy. On a cycle in which Q switches, power analysis adds the CLK rise energy to the Q arc's, so the decision is counted twice |
| setup_rising, hold_rising | at CLK slews of 0.01, 0.5 and 1.5 ns, with the moving inputs at the same slew and the least load. Each input's table holds the longest constraint over the searched moves in which it moved with that edge |
| min_pulse_width on CLK | least high (rise_constraint) and low (fall_constraint) width, 50% to 50%, at the same three slews, the longer of the two screened pairs |
| capacitance | charge over swing of each input with CLK high and the other inputs low, and of CLK |
| leakage_power | DC with CLK high, the idle level, in each of the 2^n input states with each stored value (16 states for a tl3 cell); the stored value is set by node sets on sl, sr, sb, rb, lq and lqb, and a state whose Q leaves its rail fails the run |
| max_transition | 1.5 ns on CLK and the inputs, the slowest CLK slew that the sizing study passed, and the greatest table slew on Q |

A constraint or width is searched on one transient a step. A first cycle stores the opposite of the expected value, and the second is judged: it works when Q has passed half the supply within 1.1 times the clk-to-Q of the safe end of the bracket and ends within 10% of its rail. The search takes the safe end, halves the bracket six times, and takes one more step where the sampled Q, interpolated between the last working and failing steps, crosses half the supply. The failing end itself is run only when every halving worked. The search reports the last step that worked, never one that failed. A setup or hold search that works at the failing end of its bracket, or fails at its safe end, stops the characteriser. Searches run with a 40 ps largest time step and the tables with 10 ps.

The characteriser prints its transient count and time for each cell and corner, and `make widths` runs each screened pair at the Liberty's least CLK widths and one search step below (in the build of commit da3b78f, tl3_111t2_1 at tt with a 0.01 ns slew resolves with CLK high for 0.387 ns and not for 0.348 ns). It fails when a cell does not resolve at a Liberty width. At the 0.5 ns and 1.5 ns slews every least width is the CLK ramp itself, which no shorter pulse can have.

The Verilog models of the threshold cells carry the tt Liberty's slowest CLK-to-Q rise and fall at the fourth slew and the third load, `$setuphold` for each edge of each input, and `$width` for both CLK levels, linearly interpolated at that slew. Setup is negative at fast CLK edges because the clock buffer delays the footer, and only `$setuphold` takes a negative limit. gen/verilog.tcl reads these tables from the Liberty text.

## Threshold cell circuit

gen/devices.tcl turns each threshold cell's spec line into a device list, gen/cdl.tcl writes it to cdl/, and gen/verilog.tcl writes a functional model in which Q takes sum(w_i x_i) >= T at the rising CLK edge. tl3_111t2_1 and tl3_211t3_1 have a layout and are judged in signoff/flint12t.toml. The tl5 cells stay schematics, judged in signoff/study.toml alone, and their rows stay on signoff/pending.

| Part | Devices at drive 1 (W/L in um) | Nets |
|---|---|---|
| Clock buffer | CLK to clkn, 0.65/1.00 inverter; clkn to clkd, 1.5/3.0 inverter | clkn, clkd |
| Input legs | 2 w_i fingers each, gate on A to E | inl, tail |
| Reference | 2T - 1 fingers, gate on VPWR | inr, tail |
| Dummies | fingers gated by VGND that bring inr to the finger count of inl | inr, tail |
| Footer | 6.0/0.15 in six fingers from tail to VGND, gate on clkd | tail |
| Bridge | 0.42/2.0, always on, between inl and inr | inl, inr |
| Sense pair | nfets 4.0/0.30 in four fingers from sl and sr to inl and inr, pfets 0.84/0.30 | sl, sr |
| Precharge | hvt pfets 0.84/0.30 on sl and sr, 2.0/0.15 in three fingers on inl and inr, gate on clkd | |
| Capacitors | hvt pfets 1.34/5.0 on inl and inr, gate on VGND | |
| Sense inverters | nfet 1.0/0.15, pfet 0.84/0.15 on sl and sr | sb, rb |
| NOR2 latch | nfets 0.42/0.15, series pfets 0.84/0.15 | lq, lqb |
| Output driver | inverter from lqb, 0.65/1.0 times the drive | Q |

Every leg finger has the spec line's finger width (0.42 um unless the line gives `wf=`, and the threshold cells' lines give 0.54 um) and a W/L of 1.317, so the legs are 0.54/0.41. The footer and the sense pair are folded into even finger counts, which the tile splits about its axis, and the network precharge into fingers of at most 0.84 um, which leave room for its gate contact under the p row. The latch nets are lq and lqb, because a net q would fold to the pin Q in SPICE and netgen. The device list refuses any inner net that folds to a pin name.

The benches in benches/ run on the extracted tl3 cells in `signoff run signoff/flint12t.toml`, and on the schematics through `signoff sim signoff/study.toml BENCH --schematic`, with `--corner`, `--at clk_slew_ns=...` and `--samples N` as needed. Each one copies the netlist that signoff passes, finds the reference leg by its topology (gate on VPWR, or on gR in the study point buffered, channel between inr and tail) and senses its current through a 0 V source.

| Bench | Figures |
|---|---|
| margin_CELL | Iu, gap_frac, offset_frac, offset_high, offset_low |
| flip | high_CELL and low_CELL, the least offset in units of weight that flips the weakest minterm of each sense in one mismatch sample |
| mismatch | resolves_CELL, every minterm at T and T - 1 right in one mismatch sample, each input driven by its own inv_1 |
| drivers | right_CELL, every minterm at T and T - 1 right from both stored values, with every input driven by inv_1, buf_2 or clkbuf_4 through 0, 5, 10 or 20 fF of wire, and CLK from clkbuf_4 with 28 fF more on the net. All 24 combinations run in one transient |
| latch | latches_CELL, every input state right from both stored values |
| parked | holds_CELL, worst_over_idle_CELL, leak_low_nA_CELL, leak_high_nA_CELL |
| evaluate | clk_to_q_rise_ps_CELL, clk_to_q_fall_ps_CELL, energy_fj_CELL |
| kitpair | leak_ratio, the mean parked current of tl3_111t2_1 with CLK high over that of sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, and the currents behind it |

The sizes come from the sizing study, reports/tl_sizing.md, which `tclsh benches/sizing.tcl` drives. `tclsh benches/estimate.tcl CELL [KEY=VALUE ...]` estimates a threshold cell's width in sites from its device list at the product's sizes, with any changes applied to them (`from=first` starts from the first study's sizes instead), folded by the rules of the second layout, and gives every finger's drain and source areas, so the study's leakage runs carry junctions. The change `buffers=W` drives every leg gate from a two-stage buffer of the cell's own and the reference's from a pfet, each with W um of pull-up for each finger it drives. On commit 953114b the estimate gives the study point buffered (`buffers=0.21`) 72 sites for tl3_111t2_1 and 74 for tl3_211t3_1, against 60 and 63 for the drawn device list, which is drawn in 59.

The kitpair bench parks tl3_111t2_1 beside sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, which `make` extracts from the kit's layouts with `signoff extract`. Each side steps through every input state from both stored values, and the kit pair's figure is the lower of its means with CLK parked low and high. The bench also parks the two kit cells apart and fails when their sum differs from the pair's by more than 10%. In the signoff run on commit dfc53b7 the cell parks at 15.0 pA at tt and 60.4 pA at ss, and the kit pair at 12.0 pA and 23.8 pA, so leak_ratio is 1.25 at tt and 2.54 at ss, and the leak_vs_kit row stays on signoff/pending. The idle CLK level is high, from reports/tl_idle.md, so a clock gate in front of these cells must park CLK high.

### Driving the threshold inputs

tl3_211t3_1 can latch the wrong value when a weak cell drives one of its inputs. When the footer turns on, the tail falls fast, and the gate capacitance of the input legs that are on pulls their gates down through the driver's output resistance, while the reference's gates sit on VPWR. In the drivers bench at tt (`signoff sim signoff/flint12t.toml drivers --corner tt_025C_1v80` on commit 953114b, and the signoff run on commit dfc53b7), with inv_1 on each input and 0 or 5 fF of wire, 101 and 110 latch 0 from both stored values. Every other combination of inv_1, buf_2 or clkbuf_4 with 0, 5, 10 or 20 fF was right at tt and ss, and tl3_111t2_1 was right with all of them. The mismatch bench drives every input from inv_1, and tl3_211t3_1 misses in 11 to 26 of 30 samples at each corner and slew (the signoff run on commit dfc53b7). No mismatch samples were run with buf_2 on the inputs.

Drive the inputs of tl3_211t3_1 from buf_2 or a stronger cell. The drivers_tl3_211t3_1 and resolves_tl3_211t3_1 rows stay on signoff/pending. Leg gates driven by the cell's own stages (the study point buffered) decide right with every driver and wire in the drivers bench at tt and ss, but take about 74 sites where a logic cell must fit 59, and on the schematic their flip spread of tl3_211t3_1 at ss with the 0.5 ns edge is 0.170 over 30 samples, against 0.129 for the drawn device list and the limit of 0.14 (reports/misses.md gives the runs, on commit 953114b).

## How a logic cell is drawn

The device list folds each inverter stage into one finger count for both sides, so that every nfet finger is at most 1.00 um and every pfet finger at most 1.34 um. The painter places the stages left to right in the order they drive one another. Each stage gets its own diffusion strip with the sources outermost, so source and drain columns alternate at the site pitch, and the next stage starts after one empty column. Sources are tied to the rails on li1 and the drains of each column are strapped on li1 from the n to the p diffusion.

Every gate contact, link and pin lies on the gate band at y = 1.87 um, between the two diffusions. The input stage is contacted in the left margin, where the input pin sits at x = 0.23 um. A later stage is contacted on its first source column, and an li1 link runs to it from the drains of the stage before, across the empty column. The output drains are joined on the band, and the output pin sits half a site to the right of the last drain. The painter refuses a device list that is not such a chain, and a stage whose fingers leave the band too little room.

The empty column costs area. buf_2 takes 7 sites where the kit's takes 4, and clkbuf_4 8 where the kit's takes 6, on a row 1.5 times as tall. Sharing a source column between stages needs equal finger widths on both sides of it and a gate contact that clears the neighbouring stage's gate, so it is not done yet.

## How a threshold cell is drawn

gen/threshold.tcl draws a threshold cell in 59 sites (27.14 um) on half-site columns. The sense core is one tile, mirror-symmetric about its axis column: the bridge sits on the axis, and each side holds, from the axis out, its sense pair, its network's leg strip, half the footer and its sense inverter in the n half, and its network capacitor, network precharge, load and sense precharge in the p half. The left side carries inl, sl and sb, and the right side inr, sr and rb. The clock buffer stands left of the tile, and the NOR latch and the output driver right of it.

| Part | Drawn as |
|---|---|
| Leg strip | two diffusion rows of 0.54 um in the n half, one poly line over both rows makes two fingers, and a half line holds one finger with a gap in the other row; the left strip holds the input legs and the right strip the reference and dummies, finger for finger at mirror places |
| Sense pair, footer | four and three fingers a side, sharing diffusion with the bridge, the strip and the sense inverter |
| Capacitor | one 1.34/5.0 hvt pfet a side over the pair, gate contact beside the axis on VGND; the right strip's dummy lines take its poly |
| Precharge and clock | the network precharge, the sense precharge and the footer share one poly net with clkd, joined by a bar on track 7 and a riser beside the footer |

Pads and buses sit on the row's tracks (y = 0.17 + 0.34 j). The painter draws every wire in the tile itself, on fixed tracks, and both sides of the tile from one description, so each sense net's wires mirror its twin's.

| Track | met1 in the tile |
|---|---|
| 1 | tail, across the tile |
| 2 | inl on the left, inr on the right |
| 3 | clkd, across the tile and out to the clock buffer |
| 4 | sb, from the left sense inverter to the latch |
| 5 | none: gate contacts and the input pins |
| 6 | sl, from its drains on the left to the gates on the right |
| 7 | sr, from its drains on the right to the gates on the left |
| 9 | a stub of rb, the mirror image of sb about the sl and sr tracks |

sl and sr are twins on neighbouring tracks, and sb and rb lie two tracks outside them, so each sense net sees the same neighbours at the same distance. The sense drains run on li1 up to track 10, so that sb's track and rb's stub cross both sides' drains alike. gen/route.tcl wires the clock buffer, the latch and the driver, outside the tile. The cells carry no tap or body contact: VPB and VNB are body pins, and the row's taps tie them.

`make coupling` checks that the wiring loads both sides of the sense core alike. It runs `tclsh benches/coupling.tcl NETLIST...` on the extracted tl3 cells, which sums every capacitor between two nets and compares the capacitance from sl and inl to each net that moves during the decision (clkn, clkd, tail, sb, rb, lq, lqb) with that from sr and inr to the mirror image of the same net. sb and rb are each other's image, as are lq and lqb, and the other nets are their own. A cell fails when any pair differs by more than 0.05 fF. The inputs, CLK and the supplies are left out, because the input gates lie in inl's legs alone. A netlist that can't be read whole fails as well: a missing file or net, a line in the subcircuit that is not a device, capacitor, comment or continuation, a value that does not parse, or a resistor. On commit 9cbe4be the worst pair differs by 0.030 fF in both cells (sl to lq against sr to lqb), and sl to sb reads 1.217 fF against 1.225 fF for sr to rb.

| Cell | Sites | Width with the n-well's overhang | Estimate for the same device list |
|---|---|---|---|
| tl3_111t2_1 | 59 | 27.52 um | 60 sites |
| tl3_211t3_1 | 59 | 27.52 um | 63 sites |

The widths are signoff's width rows on commit 9cbe4be, and the estimates come from `tclsh benches/estimate.tcl CELL`. The tile beats the estimate because it shares diffusion across the pair, the strip, the footer and the sense inverter. A spec line whose weight fingers do not fit the two leg rows (0.39 to 0.54 um) is refused with its file and line.

## Drive against the kit

`make drive` extracts inv_1, buf_2 and clkbuf_4 with `signoff extract`, together with the kit's cells of the same names, and writes reports/drive.md. The bench holds the output at the opposite rail in DC at tt and compares the currents. It also simulates each output stage as a bare transistor of the same total width and finger count, and fails when a cell is more than 10% off it. In the run on commit 8e090fa every ratio lies between 1.000 and 1.011, because the output stages have the kit's widths.

clkbuf_4 is balanced for equal rise and fall delay at a clock tree's load. The balance bench drives it with a 0.1 ns input ramp into 80 fF, and the project row clkbuf_balance allows at most 5% between the two delays. `signoff sim signoff/flint12t.toml balance` on commit 8e090fa reads 262 ps rise and 259 ps fall at tt (1.4%), and 384 ps and 373 ps at ss (2.8%). On a copy of that commit whose clock buffer has the plain buffer's p/n ratio it reads 32% at both corners, and that copy is planted as the fault clkbuf_unbalanced.

## Benches for cells with no logic

tap_1 and fill_1 are judged by their own benches in benches/, with binding rows in signoff/flint12t.toml.

| Bench | Figure | Row | Reason |
|---|---|---|---|
| tap | tie_cap_fF, the charge that a VPWR ramp pushes through the VGND source, over the swing | at least 0.35 fF | the n-well junction lies between VPWR and VGND only when both ties are in place |
| fill | leak_pA, the current drawn from VPWR and VPB | at most 1 pA | a filler holds no device |

`signoff sim signoff/flint12t.toml tap` on commit 6460c94 reads tie_cap_fF = 0.418 fF at tt and ss. On copies of that commit with the n-well contacts removed it reads 0.235 fF, and with the substrate contacts removed 0.019 fF. The last two are planted as the faults tap_open_well and tap_open_substrate in tests/faults/, and signoff's faults check must see the tap_ties row fail on each.

## Continuous integration

.ci/run installs the Debian packages that are missing, builds with `make -j2`, runs `make test` with an empty HOME, and prints signoff/pending. CI must end within 60 minutes on 2 cores.

The times below were measured on a clean clone of commit 953114b on this machine, pinned to two cores with `taskset -c 0,1`, with every line of the run's output stamped with the time it was printed. During the first 17 minutes of the run a local `signoff run` and other simulations ran on the machine's other six cores, so the characterisation times lean long. Stages that are not built yet have no time.

| Stage | Planned, 2 cores | Measured |
|---|---|---|
| Layout, CDL, LEF and Verilog of all cells, extraction of maj3_1 and dfxtp_1 for the kit pair bench, extraction and characterisation of inv_1, buf_2 and clkbuf_4 at tt and ss (6 processes of 77 transients), screening of the tl3 cells at tt and their characterisation at tt and ss (4 processes of about 925 transients, below) | 14 min | 1,379 s for the whole `make -j2` |
| Unit tests (`make unit`: spec, gen, drive, char, tl_char, verilog, between, tl, sizing, estimate, parked, kitpair, margin, latch, drivers, evaluate, coupling, pinaccess and feol tests, pytest), with the Python venv | 2 min | 55 s |
| Coupling check and CLK width bench (`make coupling widths`) | 1 min | 47 s |
| Pin-access test, with its planted fault (`make pinaccess pinaccess-fault`) | 1 min | 37 s |
| Front-end rule test (`make feol`) | 1 min | not in that run |
| Block netlist, Icarus, ORFS | 5 min | not built yet |
| `signoff run`, with extraction, logic, liberty, arcs, benches and four faults | 25 min | 1,138 s; the spec group alone 1,075 s, arcs 212 s |
| Whole .ci/run, 2 cores | 60 min at most | 2,656 s (44.3 min) |

The threshold characterisation printed these counts in that run:

| Cell | Step | Transients | Time |
|---|---|---|---|
| tl3_111t2_1 | screening at tt | 32 and one DC sweep | 149 s |
| tl3_111t2_1 | tt | 925 | 518 s |
| tl3_111t2_1 | ss | 925 | 633 s |
| tl3_211t3_1 | screening at tt | 24 and one DC sweep | 141 s |
| tl3_211t3_1 | tt | 926 | 644 s |
| tl3_211t3_1 | ss | 925 | 552 s |

The spec group runs the threshold benches on the extracted tl3 cells, one ngspice thread a run. The mismatch bench runs 120 times (30 samples at tt and ss with CLK slews of 0.01 and 0.5 ns), the flip bench 30 times (ss, 0.5 ns), each margin bench 4 times, and the parked, kitpair and drivers benches twice. The drivers bench takes about 7 minutes a corner, all 24 instances in one transient. The sizing studies are not part of CI (reports/tl_sizing.md gives their runs).

`make drive` is not part of CI. It took 36.4 s on two cores in a clean clone of commit 569634e.
