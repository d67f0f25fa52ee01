Design review
=============

The plan of flint12t was read by three reviewers before any cell was drawn,
and a second review of the plan followed. Each finding below gives the case
that fails, the fix taken into the design and the test or run that covers it.
A finding whose part is not built yet keeps its rule here and its row on
signoff/pending until that part lands.

First review
------------

Only the findings that the row template, the generator and the first row
cells close are entered so far. R2, R5 to R11, M1, M2 and M4 to M7 belong to
the threshold cells, the mapping side, the characteriser and the block, and
are entered with them.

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
   * - M3
     - The system Python has no tkinter, so it can't source the template.
     - tlmap/row.py runs tclsh on template/flint12t.tcl.
     - tests/test_row.py.

Second review
-------------

The six cases of the second review concern the threshold cells, their
characterisation and their benches, none of which is built yet. No
simulation could be run for them, so each was checked by reading the plan
and is kept as a rule for the part it names. The row on signoff/pending that
each case rides on is given in the last column.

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
     - plan:view:liberty
   * - 3
     - Clk-to-Q depends on the input sum (6 fingers against 3, or 4 against
       3, in tl3_111t2), so one table is either slow for hold or fast for
       setup.
     - Clk-to-Q is characterised at the slowest and fastest minterm for each
       Q edge and written as conditional arcs.
     - plan:view:liberty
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
     - plan:view:liberty and plan:view:verilog_specify
   * - 6
     - A slow clock edge makes the decision while the footer is barely on,
       where the same offset is a larger current error.
     - The offset, mismatch and sizing benches run at the fastest and
       slowest CLK slew of the Liberty tables and report the worst, and the
       library's maximum CLK transition is the slowest slew that passes.
     - plan:cell rows of the tl3 and tl5 cells
