# ---------------------------------------------------------------------------
# Makefile   luatapline build, tests and sign-off
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD    := build
PYTHON   ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
RTL        := $(wildcard rtl/*.sv)

.PHONY: all setup netlist rtl layout layout-png test tdc signoff check crossings clean

all: netlist rtl layout

# Leaf schematics to SPICE subcircuits
netlist: $(NETLISTS)

# undo_type memory keeps parallel xschem runs from sharing an undo folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.log)"; exit 1; }

# Co-simulation image of the conversion logic
rtl: $(BUILD)/rtl/tdc_cosim.vvp

$(BUILD)/rtl/tdc_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s tdc_cosim $(RTL)

# Drawn delay line
layout: $(BUILD)/layout/delay_line.gds

$(BUILD)/layout/delay_line.gds: layout/delay_line.tcl
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/*.mag
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@ (see $(@D)/magic.log)"; exit 1; }

# Picture of the drawn line for the documents
layout-png: $(BUILD)/layout/delay_line.gds
	@mkdir -p doc/plots
	$${PYTHON_EXE:-python3} scripts/layout_png.py $< doc/plots/delay_line_layout.png

# Each block's shortest bench at the crossing corners, outside CI. Missed rows are recorded, not
# fatal, so the table is written whatever the verdict. doc/crossing_runs.md is a written datasheet
# that quotes these figures, so the target prints the table and leaves the document alone.
CROSSING_BENCHES := input_buffer diff2cmos sampler event_buffer pfd_release charge_pump park_loop \
                    cp_buffer bias_loop held_swing headroom power_up
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high
CROSSING_JOBS    ?= $(shell nproc)

crossings: setup all
	-signoff sim crossings/luatapline.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  -j $(CROSSING_JOBS) --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1
	@test -s $(BUILD)/crossings/spec/table.md || { echo "no crossing table (see $(BUILD)/crossings.log)"; exit 1; }
	cat $(BUILD)/crossings/spec/table.md

# Python packages the measurements and tests import
setup:
	$(PYTHON) -m pip install -q numpy pytest

# Unit tests of the project's own measurements and logic
test: setup all
	$(PYTHON) -m pytest -q tests

# Whole TDC at the typical corner
tdc: setup all
	signoff sim signoff/luatapline.toml tdc --corner tt

# Sign-off, every configuration
signoff: setup all
	signoff run signoff/luatapline.toml

# What CI runs: tests, the whole sign-off of every configuration, then the open items.
# A file that another one includes is a part, not a configuration.
check: test
	@status=0; \
	for config in signoff/*.toml; do \
	  others=$$(ls signoff/*.toml | grep -v -x -F "$$config"); \
	  grep -q -F "\"$$config\"" $$others && continue; \
	  signoff run $$config; result=$$?; \
	  [ $$result -gt $$status ] && status=$$result; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
