# ============================================================================
# Makefile
# Netlists, logic and benches of the Rembric readout
# ============================================================================

PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
COMBINED  := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
PYTHON    ?= python3

LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
CORNERS   := tt ss ff

.PHONY: all netlists models rtl constants layout layout-png test signoff check calibrate crossings linearity-sweep logic flow plots clean

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists models rtl constants layout

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem comments out the top .subckt line, so it is restored here.
build/netlist/%.spice: xschem/%.sch | build/netlist build/xschem_home
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' \
	  build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice

build/netlist build/xschem_home:
	mkdir -p $@ && mkdir -p build/xschem_home/.xschem

# ----------------------------------------------------------------------------
# Model headers for plain ngspice runs
# ----------------------------------------------------------------------------

models: $(addprefix build/models/,$(addsuffix .spice,$(CORNERS)))

build/models/%.spice:
	mkdir -p build/models
	echo '.lib $(COMBINED) $*' > $@

# ----------------------------------------------------------------------------
# Calibration logic for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/cal_fsm_cosim.vvp

build/rtl/cal_fsm_cosim.vvp: rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv rtl/rembric_constants.svh
	mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv

# ----------------------------------------------------------------------------
# Design constants for decks
# ----------------------------------------------------------------------------

constants: build/constants.spice

build/constants.spice: rtl/rembric_constants.svh rembric/constants.py
	$(PYTHON) -m rembric.constants spice $@

# Logic bench, reset test and flow, outside sign-off
logic:
	$(PYTHON) -m rembric.logic

flow:
	$(PYTHON) -m rembric.flow

# ----------------------------------------------------------------------------
# Drawn trim_core
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc

layout: build/layout/trim_core.gds

build/layout/trim_core.gds: layout/trim_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/trim_core.tcl > build/layout_magic.log 2>&1 || \
	  { tail -20 build/layout_magic.log; exit 1; }
	test -s $@

# The committed picture of the layout, remade by hand after a layout change
layout-png: build/layout/trim_core.gds
	$${PYTHON_EXE:-python3} layout/trim_core_png.py build/layout/trim_core.gds doc/trim_core_layout.png

# ----------------------------------------------------------------------------
# Main job, tests and sign-off
# ----------------------------------------------------------------------------

calibrate: all
	signoff sim signoff/rembric.toml calibrate --corner tt --samples 0 --at offset_mv=20

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# Corner crossings, outside CI. Known misses are recorded in the design notes.
crossings: all
	signoff run signoff/crossings/crossings.toml

# Whole-readout linearity, a calibration and 21 windows at each bridge offset,
# outside CI. The record is doc/linearity_sweep.rst.
linearity-sweep: all
	signoff sim signoff/linearity/linearity.toml linearity_sweep --corner tt --samples 0 -j 2 \
	  --out build/signoff/linearity_sweep

# Datasheet plots from a whole signoff run of the readout, remade by hand
RUN      ?= build/signoff/rembric
RUN_NAME ?= $(RUN)

plots:
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/python -m pip install -q numpy matplotlib
	build/venv/bin/python doc/plots.py $(RUN) doc "$(RUN_NAME)"

clean:
	rm -rf build
