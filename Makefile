# flint12t library

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

SPEC := specs/flint12t.cells
CELLS := inv_1 buf_2 clkbuf_4 tl3_111t2_1 tl3_211t3_1 tap_1 fill_1
TIMED := inv_1 buf_2 clkbuf_4
# threshold cells that the sequential characteriser puts in the Liberty
CLOCKED := tl3_111t2_1 tl3_211t3_1
# threshold cells drawn as schematics alone until their layout exists
SCHEMATIC := tl5_22111t4_1 tl5_22111t4_2
CORNERS := tt_025C_1v80 ss_100C_1v60
NAMES := $(addprefix flint12t__,$(CELLS))
# kit cells that the kitpair bench parks beside tl3_111t2_1
KIT := sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__dfxtp_1
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SIGNOFF := signoff/flint12t.toml
VENV := .venv
PYTHON := $(VENV)/bin/python

COMMON := template/flint12t.tcl gen/spec.tcl gen/devices.tcl gen/view.tcl
CDL := $(NAMES:%=build/views/cdl/%.cdl) $(SCHEMATIC:%=build/views/cdl/flint12t__%.cdl)
MAG := $(NAMES:%=build/mag/%.mag)
LEF := $(NAMES:%=build/views/lef/%.lef) build/views/lef/flint12t_site.lef
VERILOG := $(NAMES:%=build/views/verilog/%.v) $(SCHEMATIC:%=build/views/verilog/flint12t__%.v)
KIT_EXTRACTED := $(KIT:%=build/extracted/%.spice)
TL_EXTRACTED := $(patsubst %,build/extracted/flint12t__%.spice,$(filter tl%,$(CELLS)))
LIB := $(CORNERS:%=build/views/lib/flint12t__%.lib)
CHAR := char/char.tcl char/grid.tcl char/liberty.tcl gen/spice.tcl
TLCHAR := char/tl.tcl $(CHAR) benches/tl.tcl

.PHONY: all test unit coupling widths pinaccess pinaccess-fault feol signoff views drive clean
.DELETE_ON_ERROR:
.SECONDARY:

all: $(CDL) $(MAG) $(LEF) $(LIB) $(VERILOG) $(KIT_EXTRACTED)

# Check the whole spec once, then keep each cell's line apart so that
# an edit to one line rebuilds that cell alone
build/spec/checked: $(SPEC) $(COMMON)
	@mkdir -p $(@D)
	tclsh gen/spec.tcl $(SPEC)
	@touch $@

build/spec/%.line: build/spec/checked
	@awk '$$1 == "$*"' $(SPEC) > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

build/views/cdl/flint12t__%.cdl: build/spec/%.line gen/cdl.tcl $(COMMON)
	tclsh gen/cdl.tcl $(SPEC) $* $@

build/mag/flint12t__%.mag: build/spec/%.line gen/flint.tcl gen/route.tcl gen/threshold.tcl $(COMMON)
	@mkdir -p build/log
	FLINT_SPEC=$(SPEC) FLINT_CELL=$* FLINT_OUT=build/mag $(MAGIC) gen/flint.tcl < /dev/null > build/log/$*.paint.log 2>&1 \
	  || { cat build/log/$*.paint.log; exit 1; }
	@grep '^paint:' build/log/$*.paint.log

build/views/lef/flint12t__%.lef: build/mag/flint12t__%.mag gen/lef.tcl gen/view.tcl
	FLINT_MAG=$< FLINT_OUT=$@ $(MAGIC) gen/lef.tcl < /dev/null > build/log/$*.lef.log 2>&1 \
	  || { cat build/log/$*.lef.log; exit 1; }
	@grep '^lef:' build/log/$*.lef.log

build/views/lef/flint12t_site.lef: gen/lef.tcl gen/view.tcl template/flint12t.tcl
	tclsh gen/lef.tcl site $@

# Extract each cell with its own log folder, so that make -j runs never share one
build/extracted/flint12t__%.spice: build/mag/flint12t__%.mag build/views/cdl/flint12t__%.cdl
	signoff extract -j 1 --out build/log/extract/$* $(SIGNOFF) flint12t__$* > build/log/$*.extract.log 2>&1 \
	  || { cat build/log/$*.extract.log; exit 1; }

# Extract the kit's cells from its own layouts
build/extracted/sky130_fd_sc_hd__%.spice: $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__%.mag
	@mkdir -p build/log
	signoff extract -j 1 --out build/log/extract/sky130_fd_sc_hd__$* $(SIGNOFF) sky130_fd_sc_hd__$* > build/log/sky130_fd_sc_hd__$*.extract.log 2>&1 \
	  || { cat build/log/sky130_fd_sc_hd__$*.extract.log; exit 1; }

# Characterise one cell at one corner in its own run folder
define char_rule
build/char/$(1)/%/cell.lib: build/extracted/flint12t__%.spice build/views/lef/flint12t__%.lef build/spec/%.line $(CHAR) $(COMMON)
	tclsh char/char.tcl $(SPEC) $(1) $$* $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call char_rule,$(corner))))

# Screen each threshold cell's moves, arcs and pulse pairs once at tt
build/char/tt_025C_1v80/%/screen.txt: build/extracted/flint12t__%.spice build/spec/%.line $(TLCHAR) $(COMMON)
	tclsh char/tl.tcl screen $(SPEC) $* $@

# Characterise each threshold cell at each corner from its screening
define tl_rule
$(CLOCKED:%=build/char/$(1)/%/cell.lib): build/char/$(1)/%/cell.lib: build/char/tt_025C_1v80/%/screen.txt \
  build/extracted/flint12t__%.spice build/views/lef/flint12t__%.lef build/spec/%.line $(TLCHAR) $(COMMON)
	tclsh char/tl.tcl $(SPEC) $(1) $$* $$< $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call tl_rule,$(corner))))

build/views/lib/flint12t__%.lib: $(foreach cell,$(TIMED) $(CLOCKED),build/char/%/$(cell)/cell.lib) $(CHAR)
	tclsh char/char.tcl library $* $@ $(filter %/cell.lib,$^)

# Verilog models, timed ones with delays and checks from the typical Liberty
build/views/verilog/flint12t__%.v: build/spec/%.line gen/verilog.tcl char/grid.tcl $(COMMON)
	tclsh gen/verilog.tcl $(SPEC) $* $@ $(if $(filter $*,$(TIMED) $(CLOCKED)),build/views/lib/flint12t__tt_025C_1v80.lib)

$(patsubst %,build/views/verilog/flint12t__%.v,$(TIMED) $(CLOCKED)): build/views/lib/flint12t__tt_025C_1v80.lib

# Python environment, remade when requirements.txt changes
# The stamp is a file of its own, because bin/python is a symlink to the
# interpreter that made the venv and keeps that file's time.
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

unit: all $(VENV)/installed $(TL_EXTRACTED)
	tclsh tests/spec.test
	tclsh tests/gen.test
	tclsh tests/drive.test
	tclsh tests/char.test
	tclsh tests/tl_char.test
	tclsh tests/verilog.test
	tclsh tests/between.test
	tclsh tests/tl.test
	tclsh tests/sizing.test
	tclsh tests/estimate.test
	tclsh tests/parked.test
	tclsh tests/kitpair.test
	tclsh tests/margin.test
	tclsh tests/latch.test
	tclsh tests/drivers.test
	tclsh tests/evaluate.test
	tclsh tests/coupling.test
	tclsh tests/pinaccess.test
	tclsh tests/feol.test
	$(PYTHON) -m pytest -v

signoff: all
	signoff run $(SIGNOFF)

test: all unit coupling widths pinaccess pinaccess-fault feol
	signoff run $(SIGNOFF)

# Route every signal pin of every row cell in every orientation to a port
pinaccess: all
	tclsh tests/pinaccess.tcl

# The same test on a copy with a met1 strap over pin C must fail on that pin
pinaccess-fault: all
	tclsh tests/pinaccess.tcl fault tests/faults/pin_strap_c.patch tl3_111t2_1 C

# The kit's KLayout deck with its front-end rules, over every cell in rows between taps
feol: all
	tclsh tests/feol.tcl

# Sense-net coupling of the drawn threshold cells against their mirror twins
coupling: $(TL_EXTRACTED)
	tclsh benches/coupling.tcl $^

# Each threshold cell at its Liberty's least CLK widths, and one search step below
widths: all
	for corner in $(CORNERS); do for cell in $(CLOCKED); do \
	  tclsh benches/widths.tcl $(SPEC) $$corner $$cell build/char/tt_025C_1v80/$$cell/screen.txt \
	    build/views/lib/flint12t__$$corner.lib || exit 1; done; done

# Drive of the buffers against the kit's, at tt
drive: all
	tclsh benches/drive.tcl reports/drive.md inv_1 buf_2 clkbuf_4

# Copy the built views into the committed folders; CI never runs this
views: all
	mkdir -p cdl lef lib verilog
	cp build/views/cdl/*.cdl cdl/
	cp build/views/lib/*.lib lib/
	cp build/views/lef/*.lef lef/
	cp build/views/verilog/*.v verilog/

clean:
	rm -rf build
