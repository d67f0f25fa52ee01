Design review
=============

The plan of flint12t was read by three reviewers before any cell was drawn,
and a second review of the plan followed. Each finding below gives the case
that fails, the fix taken into the design and the test or run that covers it.
A finding whose part is not built yet keeps its rule here and its row on
signoff/pending until that part lands.

First review
------------

The findings that the row template, the generator, the first row cells and
the characteriser close are entered here. R2, R6, R10 and R11 are entered
with the threshold cell circuit below. R5, R7, M1, M2 and M4 to M6 belong to
the mapping side and the block, and are entered with them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Test or run
   * - R1
     - A half-unit reference finger of 0.36 um has no nfet_01v8 model in
       libs.tech/combined, and Magic extracts it as special_nfet_01v8.
     - Every weight finger is 0.42 um (template/flint12t.tcl), and the spec
       check and the device list refuse any nfet finger under 0.42 um.
     - tests/spec.test (spec-narrow-finger, a 0.41 um finger) and
       tests/gen.test (devices-narrow-nfet).
   * - R3
     - plan: rows in the project's pending list would fail signoff's lock.
     - The locked pending list holds the plan: rows, and signoff/pending
       only drops or narrows them.
     - signoff's lock check on every CI run.
   * - R4
     - Views written in place would be compared with themselves by the
       rebuilt check.
     - Every step writes under build/views, and ``make views`` alone copies
       them to cdl/, lef/ and verilog/. CI never runs it.
     - signoff's rebuilt check on every CI run.
   * - R8
     - Characterisation counted in seconds overran the plan several times.
     - One ngspice process a cell and corner runs every grid point in a
       .control loop, one thread, and the characteriser prints its
       transient count and time.
     - The CI output and the README's CI table (77 transients a cell and
       corner for the combinational cells).
   * - R9
     - A fault that patches a shared generator file would characterise the
       whole library again.
     - Each fault's build names the targets of the patched cell alone.
     - signoff's faults check time in CI.
   * - M7
     - ngspice's default gmin of 1e-12 S adds a conductance at every node,
       which reads as leakage.
     - The characteriser and signoff/flint12t.toml's [spice] options use a
       gmin of 1e-18 S.
     - signoff's arcs check, which reads leakage at the configured gmin and
       at 1e-15 S.
   * - M3
     - The system Python has no tkinter, so it can't source the template.
     - tlmap/row.py runs tclsh on template/flint12t.tcl.
     - tests/test_row.py.

Second review
-------------

The six cases of the second review concern the threshold cells, their
characterisation and their benches. They were checked by reading the plan
before any of these parts existed, and each is kept as a rule for the part
it names. The last column gives the row on signoff/pending that a case rides
on, or the section below that closes it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - Case
     - Failing case
     - Rule for the part
     - Pending row
   * - 1
     - A three-sigma offset target leaves 0.27% of threshold cells wrong,
       so a block of 40 such cells fails about one time in ten
       (0.9973^40 = 0.90) while the 30-sample row still passes 92% of the
       time.
     - The sizing study sets its offset target from a stated cell count and
       block yield (5.5 sigma leaves 1,000 cells all correct 99.996% of the time), judged from
       the mean and sigma of the measured flip offset before layout. The
       locked 30-sample row stays.
     - plan:cell rows of the tl3 and tl5 cells
   * - 2
     - Setup and hold taken with one moving input are too short when two
       inputs move together, because both legs must then reach 75% of full
       conduction in place of 50%.
     - The characteriser also moves several inputs together between minterms
       on opposite sides of T, and writes the worst result into the table of
       every input that moved.
     - Closed under Sequential characterisation (S2)
   * - 3
     - Clk-to-Q depends on the input sum (6 fingers against 3, or 4 against
       3, in tl3_111t2), so one table is either slow for hold or fast for
       setup.
     - Clk-to-Q is characterised at the slowest and fastest minterm for each
       Q edge and written as conditional arcs.
     - Closed under Sequential characterisation (S3)
   * - 4
     - The locked holds row asks for both clock levels, while the plan
       parked the clock at the idle level only.
     - holds_CELL is 1 only when Q keeps both stored values with CLK parked
       low and with CLK parked high, through every input state.
     - flint12t:spec rows of the tl3 and tl5 cells
   * - 5
     - A short low clock pulse can leave sl and sr unequal, and the residue
       can repeat the previous result. No pulse-width limit stops it.
     - Minimum high and low CLK widths are characterised at every corner,
       with the worst minterm opposite to the previous result, and written
       into Liberty and as $width checks in Verilog.
     - Closed under Sequential characterisation (S5)
   * - 6
     - A slow clock edge makes the decision while the footer is barely on,
       where the same offset is a larger current error.
     - The offset, mismatch and sizing benches run at the fastest and
       slowest CLK slew of the Liberty tables and report the worst, and the
       library's maximum CLK transition is the slowest slew that passes.
     - plan:cell rows of the tl3 and tl5 cells

Threshold cell circuit
----------------------

These findings are closed or measured on the schematic of the four threshold
cells (gen/devices.tcl, cdl/), with the benches in benches/ run by
``signoff sim signoff/study.toml BENCH --schematic``. Every figure below is
a schematic figure. The tl3 cells now have a layout, and their extracted
figures are in reports/tl_sizing.md beside these. The sizing study is
reports/tl_sizing.md and the idle-level and float measurements are
reports/tl_idle.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Test or run
   * - R2
     - CLK high after f = 1, then every input falls: sl floats and the cell
       draws microamperes.
     - An always-on bridging nfet between inl and inr (MBRIDGE).
     - benches/parked.tcl starts each park after a stored 1 with every
       input falling (tests/parked.test, sequence-r2). Without the bridge
       this schematic floats sl to 17 to 49 mV at tt and holds Q, so the
       failure of the first review is not reproduced; reports/tl_idle.md
       gives the runs.
   * - R6
     - A gap measured with sl and sr forced to VPWR reads the pair in
       series with the networks.
     - The gap is taken with CLK high and inl, inr held at VPWR by switches
       inside the instrumented cell, and Iu is defined once in the margin
       bench.
     - tests/margin.test, bench-gap-offset: gap_frac of tl3_211t3_1 lies
       within 40% of offset_frac at tt with a 10 ps edge.
   * - R10, S1, R12
     - A 0.72/0.15 latch pair flips tl5 in about a third of samples, and a
       three-sigma target leaves large blocks failing.
     - The flip bench measures the least offset of each sense per sample,
       and the sizing study scans each device group at ss with the 0.5 ns
       edge, where mismatch is widest.
     - reports/tl_sizing.md, with ``tclsh benches/sizing.tcl run`` over
       ``signoff sim signoff/study.toml flip``. At the chosen sizes (sense
       pair 4.0/0.30) 300 samples give sigma over mean of 0.157 to 0.345 in
       the high senses, so the flip rows stay open on signoff/pending. The
       legs and the sense pair set the spread, and larger legs, pairs or
       bridges fail the offset and logic rows with a 10 ps CLK edge at ss.
   * - R11
     - The idle level was assumed, and tail charges to 1.4 V with CLK low.
     - The parked bench measures both levels in every input state and
       stored value. CLK parked high leaks 0.49 to 0.57 times as much as
       parked low in every cell at tt and ss, and both keep Q, so the idle
       level is high.
     - reports/tl_idle.md. The kit-pair comparison is not built yet
       (plan:study:kit_comparison).
   * - R13
     - One minterm a sense, and an unbracketed search for a sample already
       wrong.
     - Each sample ranks every minterm of a sense by one DC point and
       searches the weakest on a bracket of both signs.
     - tests/tl.test: rank-weakest-first, rank-weakest-last and
       rank-low-sense (the pick in both orders, on a resistor stand-in),
       and results-already-wrong (a negative figure).
   * - R16
     - A PULSE rise of clk_slew_ns is a 20% to 80% time of 0.6 times that.
     - Every deck ramps CLK linearly over clk_slew_ns / 0.6
       (tlbench::ramp).
     - tests/tl.test, ramp-slew, and tests/margin.test, clock-edge-r16,
       which reads the 20% to 80% time back at the deck's CLK node.
   * - R17
     - A NAND2 latch loads sl and sr by the stored value, and inr is
       lighter than inl.
     - Equal sense inverters into a NOR2 latch, and VGND-gated dummies that
       bring inr to the finger count of inl.
     - benches/latch.tcl: every input state of each cell from both stored
       values latches f at tt and ss with 0.01, 0.5 and 1.5 ns edges at the
       chosen sizes. tests/gen.test, tl-balanced-networks.
   * - R18
     - A fixed offset current undervalues a finger, and a slow external edge
       cuts the offset.
     - Offsets are injected in proportion to the reference leg and given in
       units of weight, and an in-cell clock buffer drives the footer.
     - tests/margin.test, bench-offset-hand (offset_frac between 0.3 and
       0.8 units against the half-unit hand figure). At the chosen sizes the
       margin bench gives 0.36 to 0.41 units at tt and ss with 0.01, 0.5 and
       1.5 ns edges.
   * - R19
     - A net clk beside the pin CLK joins the buffer's output to its input.
     - Internal nets are clkn and clkd, and the device list refuses any
       inner net that folds to a pin. The latch nets are lq and lqb, not q
       and qb, because q folds to the pin Q.
     - tests/gen.test, tl-clock-net-folds and tl-internal-nets.
   * - R20
     - A reference gated by the clock turns on while the legs are on.
     - The reference gate is on VPWR.
     - tests/gen.test, tl-211t3-legs, and the latch bench at both slews and
       corners.
   * - R21
     - A plain deck can't sense the reference leg's current.
     - Command benches copy $SIGNOFF_NETLIST, find the reference devices by
       topology, sense them through a 0 V source and drive the injecting
       sources from it.
     - tests/tl.test, instrument-swapped-reference, and tests/margin.test,
       injection-same-point (the right network carries 1.2 times the sensed
       reference current with kr = 0.2, within 1%). The case
       injection-r21, the rise of I_R from kr = 0 to 0.2, misses its 1% by
       6.7% because the shared tail rises and the reference leg's own
       current falls. It is kept as a listed miss and does not run in CI.
   * - S4
     - The plan parked the clock at the idle level only.
     - holds_CELL is 1 only when Q keeps both stored values at both levels
       through every input state.
     - benches/parked.tcl: every cell holds at tt and ss
       (reports/tl_idle.md).
   * - S6
     - A slow edge decides near threshold.
     - The offset, mismatch, flip and logic benches run at 0.01 ns and
       0.5 ns, and the slew study runs to 1.5 ns.
     - reports/tl_sizing.md, slowest CLK slew.
   * - D1
     - An input driven by inv_1 dips when the tail falls, and tl3_211t3_1
       latches 0 at sum = T.
     - Open. The cell's own leg-gate drivers decide right but need about
       74 sites.
     - drivers bench; mismatch bench with inv_1 inputs.

Threshold cell layout
---------------------

These cases came up while tl3_111t2_1 and tl3_211t3_1 were drawn and
checked with ``signoff run signoff/flint12t.toml``. They are the project's
own, not findings of the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - L1
     - The cells are 40 to 43 um wide, and with the row's taps at their ends
       alone Magic reported n and p diffusion more than 15 um from a tie
       (LU.2, LU.3).
     - The first layout had one body contact column left of the sense
       tile, which broke the row template's rule of no taps inside a logic
       cell. The second layout draws the cells in 59 sites (27.14 um), so
       no point lies more than 13.6 um from the taps at their ends, and it
       has no body contact.
     - signoff's drc check places every row cell between taps on every CI
       run; the width rows read 27.52 um with the n-well's overhang on
       commit 9cbe4be.
   * - L2
     - With tap_1 and fill_1 carrying no hvt implant, the implant of two
       cells met corner to corner across flipped rows (hvtp.1, hvtp.2 in the
       abutment check, once the sample of pairs held the threshold cells).
     - tap_1 and fill_1 carry the hvt implant over the n-well half, as every
       logic cell does.
     - signoff's abutment check on every CI run.
   * - L3
     - On the first routed tl3_211t3_1, clkd coupled 1.33 fF to sl and
       0.38 fF to sr. The rising clkd lifted sl, and signoff's logic check
       read Q = 0 for A = C = 1 (sum = T) at tt and ss.
     - The second layout draws the sense tile mirror-symmetric from one
       description of its left side, with sl and sr on neighbouring fixed
       tracks, sb and rb two tracks outside them, and clkd and tail across
       the whole tile. On commit 9cbe4be clkd couples 0.241 fF to sl and
       0.258 fF to sr, and 0.782 fF to inl and 0.774 fF to inr.
     - The coupling check (``make coupling``) on every CI run, and
       signoff's logic check.

Fifth review
------------

The fifth review placed the first drawn tl3 cells in a csa8 block at the
kit's tap distance and read the changed plan. R23, R27, R28, R30 and R32
were answered by the second sizing study, and R24 to R26, R29, R31 and R33 by
the second layout. R25, R26 and R29 also name the routed block, whose part
of the check waits for csa8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Test or run
   * - R23
     - The drawn tl3 cells are 88 and 94 sites wide, and a block's taps
       leave 59 sites between them, so detailed placement refused all 40
       threshold cells of csa8.
     - The locked rows width_CELL hold the drawn width to 27.52 um. A width
       estimate (benches/estimate.tcl) folds any device list by the second
       layout's rules, and the second study ranks its points by it.
     - tests/estimate.test (a list that needs 119 columns reads 60 sites,
       118 columns read 59, and the wider half sets the width in both
       orders); the second layout draws both tl3 cells in 59 sites, and
       their width rows read 27.52 um in ``signoff run`` on commit 9cbe4be.
   * - R24
     - Pins C and CLK of both tl3 cells had no access point (DRT-0073).
     - The second layout keeps met1 off the track of every pin, and the
       tracks next to an input pin carry met1 only where a via1 pad still
       fits between them.
     - The pin-access test (``make pinaccess``): every row cell in N, FN,
       S and FS routes every pin on commit 9cbe4be. On a copy with the
       planted strap tests/faults/pin_strap_c.patch it reports pin C of
       tl3_111t2_1 in all four orientations (``make pinaccess-fault``).
   * - R25
     - The body contact column's VPB and VNB stayed off the block's supply
       grid.
     - The second layout has no tap or body contact. VPB and VNB are body
       pins on the wells, tied by the row's taps.
     - signoff's drc and lvs of both tl3 cells on every CI run; the
       pin-access test ties VPB and VNB and stops on a supply pin left
       unconnected. The block's power-grid check waits for csa8.
   * - R26
     - The detailed router left two input pins of the 8-bit block
       unconnected without a message.
     - The pin-access test reads the routed DEF and checks that each net's
       wires and vias join its port and its pin.
     - tests/pinaccess.test (an unconnected pin and a cut-short DEF fail);
       signoff's routed LVS of csa8 waits for the block.
   * - R29
     - tapcell staggers neighbouring rows and halves the pitch in the first
       and last rows.
     - block/taps.tcl places aligned columns of tap_1 every 60 sites in
       every row, the first and last column included.
     - The pin-access test's floorplan, which must pass OpenROAD's
       check_placement with the cells between the columns; the csa8
       placement waits for the block.
   * - R31
     - A pin column that fits the mcon's met1 pad alone gives an access
       point from which the router can't leave.
     - Every pin is routed to a port of its own on met2 or above, so an
       access point that can't climb fails.
     - The pin-access test on every CI run.
   * - R33
     - No correct cell could meet a coupling match that counted the inputs.
     - The coupling check compares each sense net's capacitance to the nets
       that move during the decision with its twin's capacitance to their
       mirror images, and leaves the inputs, CLK and the supplies out.
     - ``make coupling`` with tests/coupling.test; on commit 9cbe4be the
       worst pair differs by 0.030 fF in both cells.
   * - R27
     - Larger legs or pair lost the offset at ss with a 10 ps CLK edge,
       because the inl and inr precharge did not recover in the benches'
       2 ns CLK-low phase.
     - The precharge of inl and inr is a size of its own (precharge_net),
       and every study point is screened at tt and ss with 0.01 and 0.5 ns
       edges in the 2 ns low phase.
     - ``tclsh benches/sizing.tcl screen POINT``; at the chosen point the
       tl3 cells keep an offset of at least 0.41 units at ss with the
       0.01 ns edge, and with the product's 0.84/0.30 network precharge
       (point e6j) tl3_211t3_1 falls to -0.18 units (reports/tl_sizing.md,
       Second study).
   * - R28
     - 30 fixed-seed samples of the extracted tl3_111t2_1 read 0.122
       against 0.14, while a draw with seed 23 read 0.170.
     - The study sizes on 300 samples, and the seed-23 draw is kept in the
       list of misses.
     - reports/misses.md; the chosen point's 300-sample runs at tt and ss
       with both edges (reports/tl_sizing.md, Second study).
   * - R30
     - A schematic without junctions read 0.81 of the kit pair's leakage at
       ss for a cell that, drawn, leaked 1.6 times as much.
     - Study points carry the drain and source areas and perimeters that
       the width estimate's folding gives every finger (junctions=on), and
       the kitpair bench judges the drawn cell in CI.
     - The kitpair bench in ``signoff run`` at tt and ss, with
       tests/kitpair.test; at the first sizes the estimate's junctions give
       38.92 pA at ss with CLK high, against 38.9 pA for the extracted
       first layout.
   * - R32
     - A 30-sample sigma spreads about 13%, so a design at a true 0.12
       fails each 0.14 row about one time in ten.
     - The second study's target is 0.10 over 300 samples at ss with the
       0.5 ns edge.
     - ``tclsh benches/sizing.tcl run POINT CORNER SLEW 300 CELL...`` on the
       chosen point (reports/tl_sizing.md, Second study).

Sequential characterisation
---------------------------

char/tl.tcl characterises tl3_111t2_1 and tl3_211t3_1 at tt and ss, and
signoff's logic, liberty and arcs checks judge the Liberty and the Verilog
models in CI. The first four rows are findings of the reviews. C1 and C2
came up when signoff's arcs check first read the threshold cells, and are
the project's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Test or run
   * - R8, R14
     - Characterisation counted in transients would take about 21 min on
       2 cores for the first release, and searching every move of several
       inputs would overrun that many times.
     - A screening run at tt sweeps every move at DC in one sweep a cell (32
       moves for tl3_111t2_1, 30 for tl3_211t3_1) and keeps, for each input,
       edge and constraint, the single-input move with the latest crossing
       (earliest for hold) and the three latest of several inputs: 30
       searches a cell. Each search takes its safe end, six halvings and one
       interpolated step, at three CLK slews. One ngspice process a cell and
       corner runs the tables and the searches, and the characteriser prints
       its transient count.
     - The counts that the characteriser printed in the build of commit
       da3b78f (``make -j8``, four runs at once on this machine): 925
       transients for tl3_111t2_1 at tt and at ss (430 s and 436 s), 926 and
       925 for tl3_211t3_1 (461 s and 477 s), and screenings of 32 and 24
       transients and one DC sweep (100 s and 92 s). The README's CI table
       gives the times on two cores.
   * - R9
     - A fault that patches a shared generator file would characterise the
       whole library again.
     - w211_swap's build names the CDL, layout and extraction targets of
       tl3_211t3_1 alone, and the painter draws the legs that the device
       list gives, so the patch touches the device list only.
     - signoff's faults check in CI. In ``signoff run`` on commit da3b78f
       the logic check caught w211_swap (43 of 147 steps of tl3_211t3_1
       against its Liberty function differ at tt, the first at A = 1, B = 0,
       C = 1), and the four faults took 44 s on eight cores.
   * - R22
     - The clock buffer makes setup negative, and $setup and $hold take no
       negative limit.
     - gen/verilog.tcl writes $setuphold with signed limits for each edge of
       each input, and $width for both CLK levels.
     - tests/verilog.test, whose case has a negative setup; the built
       tl3_111t2_1 model carries a setup of -0.136 ns for A rising.
   * - S2
     - Setup and hold with one moving input are too short when two inputs
       move together.
     - Each input's table holds the longest constraint over its
       single-input move and the searched moves of several inputs.
     - tests/tl_char.test (constraint-longest, a two-input setup longer
       than the single-input one, written in both orders); in the build of
       commit da3b78f at tt with 0.5 ns slews, A and B falling together
       (111 to 001) need a setup of -0.474 ns against -0.572 ns for A alone
       (101 to 001), and A's fall table holds -0.473 ns.
   * - S3
     - One clk-to-Q table is slow for hold or fast for setup.
     - Two rising_edge arcs for each Q edge, at the slowest and the fastest
       screened minterm, each with its minterm as ``when``.
     - signoff's arcs check simulates each arc at its ``when``. In the
       build of commit da3b78f at tt, with a 0.0531 ns CLK slew and a
       3.27 fF load, Q of tl3_111t2_1 rises in 703 ps for A = B = 1, C = 0
       and in 650 ps for A = B = C = 1.
   * - S5
     - A short low CLK phase leaves sl and sr unequal, and the next decision
       can repeat the previous one.
     - Least high and low CLK widths at every corner and slew, the longer of
       two screened pairs for each, in Liberty and as $width.
     - ``make widths`` runs each pair at the Liberty's width and one search
       step below. In the build of commit da3b78f at tt with a 0.01 ns CLK
       slew, tl3_111t2_1 resolves with CLK high for 0.387 ns and low for
       0.687 ns, and fails one step below each (0.348 ns and 0.655 ns) for
       at least one pair.
   * - C1
     - A move in which one input rises while two fall (011 to 100 in
       tl3_111t2_1) was written into the rising input's hold table, at
       722 ps against 153 ps for that input alone at tt with 0.5 ns slews
       (the characteriser's log of the build of commit da3b78f),
       and signoff's arcs check found the cell undisturbed 30% short of it.
     - A move bounds only the inputs whose edge pushes f toward its new
       value, since an input that moves against it only helps when late.
     - tests/tl_char.test (move-pushing, constraint-against); signoff's arcs
       check.
   * - C2
     - Q's rise and fall energy were taken over whole clock cycles, 2.3
       times what signoff's arcs check reads for the CLK rise in which Q
       switches, because most of the energy is the precharge of inl and inr
       after CLK falls.
     - Q's energy covers the CLK-high half of its cycle, and the CLK pin
       carries the energy of both halves of a cycle in which Q stands.
     - signoff's arcs check (energy of Q and of CLK).
