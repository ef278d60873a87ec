# ==============================================================================
# Makefile                    Netlists, logic, tests and sign-off of the stage
# ==============================================================================

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := bias opamp cmfb cmfb_caps comparators sampler
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
LAYOUTS   := opamp cmfb bias
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNER    ?= tt

.PHONY: all netlists logic layouts merged test transfer signoff schematic-values datasheet-tables \
        logic-bench flow model-records plots datasheet-plots \
        schematic-plots layout-plots crossings clean

all: netlists logic layouts merged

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
# Layouts
# ------------------------------------------------------------------------------
# Each drawn block is one Magic Tcl script. Magic runs in a folder of its own per
# block, and the script writes the GDS only at its end, so a script that stops
# on an error leaves none.

layouts: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout/$* build/gds
	@rm -f $@
	cd build/layout/$* && GDS=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/$*.tcl < /dev/null > $(CURDIR)/build/layout/$*.log 2>&1
	@test -s $@ || { echo "layout/$*.tcl wrote no GDS; see build/layout/$*.log"; exit 1; }

# Magic writes one device a finger. The simulated netlist of each drawn block
# is its extraction with the parallel fingers merged into m devices, which
# keeps every wiring capacitor and the junction sums and runs about as fast as
# the schematic.

merged: $(LAYOUTS:%=build/merged/%.spice)

# The block's configuration names the merged netlist as its extraction, so the
# plain one is taken with a copy of the configuration that does not.

build/merged/%.spice: build/gds/%.gds build/xschem/%.spice signoff/%.toml scripts/merge_parallel.py
	@mkdir -p $(@D) build/layout
	sed '/^extracted *=/d' signoff/$*.toml > build/layout/$*_magic.toml
	signoff extract build/layout/$*_magic.toml $* > build/layout/$*.extract.log 2>&1 \
	  || { cat build/layout/$*.extract.log; exit 1; }
	$(PYTHON) scripts/merge_parallel.py build/extracted/$*.spice $@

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

# The same rows with every block simulated from its schematic, for the
# datasheet's schematic column: a copy of the configuration with no layout.
schematic-values: all
	sed -e '/^layout *=/d' -e '/^extracted *=/d' signoff/stage.toml > build/stage_schematic.toml
	signoff run build/stage_schematic.toml --only spec

datasheet-tables:
	$(PYTHON) scripts/datasheet_tables.py --schematic build/signoff/stage_schematic/spec/values.csv \
	  --extracted build/signoff/stage/spec/values.csv --output doc/datasheet_tables.rst

logic-bench: logic
	$(PYTHON) rtl/tb/run_logic.py

flow:
	flow/run

# ------------------------------------------------------------------------------
# Model records, outside CI
# ------------------------------------------------------------------------------
# The 4096-level transfer and the noise estimate at every corner, from the
# parameters that the model bench of the last sign-off run wrote.

MODEL_CORNERS    := tt slow fast
MODEL_PARAMETERS := $(MODEL_CORNERS:%=build/signoff/stage/spec/model/%/model_parameters.json)

model-records:
	$(PYTHON) model/records.py $(MODEL_PARAMETERS) --plot doc/plots/model_residue_tt.png \
	  --table doc/model_records_table.rst

plots: doc/plots/transfer_tt.png datasheet-plots schematic-plots layout-plots

doc/plots/transfer_tt.png: build/signoff/stage/spec/transfer/tt/post.log scripts/plot_transfer.py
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
SHEET_cmfb    := 4000 2000

doc/plots/%_sch.png: xschem/%.sch scripts/png_palette.py
	@mkdir -p build/plots $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --command "xschem zoom_full; xschem print svg build/plots/$*.svg $(or $(SHEET_$*),$(SHEET)); exit" $<
	rsvg-convert -w $(word 1,$(or $(SHEET_$*),$(SHEET))) -b white build/plots/$*.svg -o build/plots/$*.png
	$(PYTHON) scripts/png_palette.py build/plots/$*.png $@

# ------------------------------------------------------------------------------
# Layout pictures
# ------------------------------------------------------------------------------
# KLayout's Python module draws each GDS with the kit's layer colours.

PYTHON_EXE ?= python3

layout-plots: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/gds/%.gds scripts/plot_layout.py scripts/png_palette.py
	@mkdir -p build/plots
	$(PYTHON_EXE) scripts/plot_layout.py $< build/plots/$*_layout.png
	$(PYTHON) scripts/png_palette.py build/plots/$*_layout.png $@

# ------------------------------------------------------------------------------
# Datasheet plots, outside CI
# ------------------------------------------------------------------------------
# Loop gain, bias start-up and threshold spread at every corner, from the run
# folders of the last sign-off run. The plots are drawn only when every curve
# of every corner is there.

DATASHEET_RUN   ?= build/signoff/stage/spec
DATASHEET_PLOTS := loop_gain bias_startup threshold_spread

datasheet-plots:
	@mkdir -p build/plots doc/plots
	rm -f $(DATASHEET_PLOTS:%=build/plots/%.png)
	$(PYTHON) scripts/plot_datasheet.py $(DATASHEET_RUN) --out build/plots
	for plot in $(DATASHEET_PLOTS); do \
	  $(PYTHON) scripts/png_palette.py build/plots/$$plot.png doc/plots/$$plot.png || exit 1; \
	done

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
