# ==============================================================================
# Makefile                    Netlists, logic, tests and sign-off of the stage
# ==============================================================================

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := bias opamp cmfb comparators sampler
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CORNER    ?= tt

.PHONY: all netlists logic test transfer signoff plots clean

all: netlists logic

# ------------------------------------------------------------------------------
# Leaf schematics
# ------------------------------------------------------------------------------
# xschem needs its own folder in HOME, and runs started in the same second need
# the in-memory undo buffer to write whole netlists.

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

logic: build/logic/stage_logic.spice

build/logic/stage_logic.v: rtl/stage_logic.sv flow/synth.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s flow/synth.ys

build/logic/stage_logic.spice: build/logic/stage_logic.v scripts/netlist_logic.py
	$(PYTHON) scripts/netlist_logic.py $< $@

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

transfer: all
	signoff sim signoff/stage.toml transfer --corner $(CORNER)

signoff: all
	signoff run signoff/stage.toml

plots: doc/plots/transfer_tt.png

doc/plots/transfer_tt.png: build/signoff/stage.sim.transfer/spec/transfer/tt/post.log scripts/plot_transfer.py
	$(PYTHON) scripts/plot_transfer.py $< $@

clean:
	rm -rf build
