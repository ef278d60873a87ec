# ==============================================================================
# Makefile                    Netlists, logic, tests and sign-off of the stage
# ==============================================================================

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := bias opamp cmfb cmfb_caps comparators sampler
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CORNER    ?= tt

.PHONY: all netlists logic test transfer signoff plots schematic-plots crossings clean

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

plots: doc/plots/transfer_tt.png schematic-plots

doc/plots/transfer_tt.png: build/signoff/stage.sim.transfer/spec/transfer/tt/post.log scripts/plot_transfer.py
	$(PYTHON) scripts/plot_transfer.py $< $@

# ------------------------------------------------------------------------------
# Schematic pictures
# ------------------------------------------------------------------------------
# xschem writes SVG without a display; rsvg-convert (Debian's librsvg2-bin)
# rasterises it.

schematic-plots: $(CELLS:%=doc/plots/%_sch.png)

SHEET         := 2400 2000
SHEET_sampler := 4800 2500
SHEET_opamp   := 2800 1400
SHEET_cmfb    := 2600 1400

doc/plots/%_sch.png: xschem/%.sch scripts/png_palette.py
	@mkdir -p build/plots $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --command "xschem zoom_full; xschem print svg build/plots/$*.svg $(or $(SHEET_$*),$(SHEET)); exit" $<
	rsvg-convert -w $(word 1,$(or $(SHEET_$*),$(SHEET))) -b white build/plots/$*.svg -o build/plots/$*.png
	$(PYTHON) scripts/png_palette.py build/plots/$*.png $@

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------
# Each block's bench once at every crossing of process, rail, temperature and
# passives that the specification's ranges allow.

CROSSINGS := ss_cold_low_plow,ff_hot_low_plow,ff_hot_low_phigh,sf_cold_low,fs_cold_low,ss_hot_low,ff_cold_high
CROSSING_BENCHES := startup biasloop loop cmloop cmstart threshold stress transfer

crossings: all
	set -o pipefail; status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/signoff/crossings | tee build/crossings.log || status=$$?; \
	$(PYTHON) scripts/crossing_table.py build/signoff/crossings/spec $(CROSSINGS) \
	  > doc/crossings_table.rst; exit $$status

clean:
	rm -rf build
