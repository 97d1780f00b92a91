PYTHON ?= python3
VENV := build/venv
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all netlists logic layout layout-plot extracted venv unit signoff test sim model plots datasheet-table crossings clean

all: netlists logic

# GENERATED NETLISTS
# Regenerated into build/ and compared, so a stale committed copy fails the build.
netlists:
	mkdir -p build/netlists
	$(PYTHON) scripts/ladder_netlist.py build/netlists/dh_ladder.spice
	$(PYTHON) scripts/tapmux_netlist.py build/netlists/dh_tapmux.spice
	cmp build/netlists/dh_ladder.spice circuits/dh_ladder.spice
	cmp build/netlists/dh_tapmux.spice circuits/dh_tapmux.spice

# CONTROL LOGIC
# The d_cosim model for the search benches, and the kit-cell netlist for the quiescent
# bench, synthesised again and compared with the committed copy.
logic: build/logic/dh_ctrl_cosim.vvp build/netlists/dh_ctrl_cells.spice
	cmp build/netlists/dh_ctrl_cells.spice circuits/dh_ctrl_cells.spice

build/logic/dh_ctrl_cosim.vvp: rtl/dh_ctrl.sv rtl/dh_ctrl_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ rtl/dh_ctrl_cosim.sv rtl/dh_ctrl.sv

build/logic/dh_ctrl_synth.json: rtl/dh_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl -l build/logic/synth_ctrl.log

build/netlists/dh_ctrl_cells.spice: build/logic/dh_ctrl_synth.json scripts/cells_netlist.py
	mkdir -p build/netlists
	$(PYTHON) scripts/cells_netlist.py --json $< --out $@

# LAYOUT
# Drawn again on every call, since each drawing takes a second. The pass device's script prints
# its strap estimates and fails when one is over its bound. The PNGs in doc/ are not part of the test.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(LAYOUT_PYTHON) layout/core_layout.py --out build/layout/dh_core.gds
	$(LAYOUT_PYTHON) layout/pass_layout.py --out build/layout/dh_pass.gds
	$(LAYOUT_PYTHON) layout/ladder_layout.py --out build/layout/dh_ladder.gds
	$(LAYOUT_PYTHON) layout/lvlshift_layout.py --out build/layout/dh_lvlshift.gds
	$(LAYOUT_PYTHON) layout/tapmux_layout.py --out build/layout/dh_tapmux.gds
	$(LAYOUT_PYTHON) layout/bias_layout.py --out build/layout/dh_bias.gds

layout-plot: layout
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/dh_core.gds doc/core_layout.png
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/dh_pass.gds doc/pass_layout.png --height 600
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/dh_ladder.gds doc/ladder_layout.png --height 400
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/dh_tapmux.gds doc/tapmux_layout.png --height 800
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/dh_bias.gds doc/bias_layout.png --height 600
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/dh_lvlshift.gds doc/lvlshift_layout.png --height 400
	$(LAYOUT_PYTHON) scripts/place_blocks.py build/layout/dh_blocks.gds $(foreach block,pass core bias ladder tapmux lvlshift,build/layout/dh_$(block).gds)
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/layout/dh_blocks.gds doc/blocks_layout.png --height 500

# EXTRACTED BLOCKS FOR THE WHOLE-CIRCUIT BENCHES
# Magic extracts each finger as a device. The pass device's 600 made a search run 3.4 times
# longer, and the core's fingers cost a search 11 %. With the bias's mirror fingers apart,
# the final-state benches' operating points landed on false res_xhigh_po solutions at most
# batteries. The merged netlists keep every extracted capacitor and give each device back
# its fingers (the pass device's blocks of 50); signoff/headroom.toml points dh_core,
# dh_pass and dh_bias at them.
extracted: layout
	signoff extract signoff/pass.toml dh_pass
	signoff extract signoff/core.toml dh_core
	signoff extract signoff/bias.toml dh_bias
	$(PYTHON) scripts/merge_fingers.py build/extracted/dh_pass.spice build/extracted/dh_pass_merged.spice
	$(PYTHON) scripts/merge_fingers.py --fingers 1000 build/extracted/dh_core.spice build/extracted/dh_core_merged.spice
	$(PYTHON) scripts/merge_fingers.py --fingers 1000 build/extracted/dh_bias.spice build/extracted/dh_bias_merged.spice

# TESTS
venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

unit: venv all
	$(VENV)/bin/python -m pytest -q tests

signoff: all extracted
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

sim: all extracted
	signoff sim signoff/headroom.toml search --corner tt --at vdd=3.6 --samples 0

# CROSSINGS
# The corners that the specification's ranges allow beyond the three sign-off corners, on
# the schematic. Run once by hand, outside CI; the table is in doc/design_notes.md.
CROSSING_BENCHES := bias startup ea buffer comparator divider loop psrr search

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j 8 --out build/crossings

# MODEL RECORDS
# The model's whole battery sweep and its noise spectrum at each corner and DSEL setting, for
# the datasheet. Not part of the test, which runs the same bench without records.
# signoff sim's exit status is not used: with dsel given, every setting's rows judge this one
# run, so the other settings' window rows miss. The sweep file must be there instead.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_SETTINGS := 0 1 2 3
model_dir = build/model/$(1)_dsel$(2)
model_sweep = $(call model_dir,$(1),$(2))/spec/model/$(1)_dsel_$(2).0_records_1.0/model_sweep.csv

model: all extracted $(VENV)/bin/pytest
	@for corner in $(MODEL_CORNERS); do \
	  for setting in $(MODEL_SETTINGS); do \
	    rm -rf $(call model_dir,$${corner},$${setting}); \
	    signoff sim signoff/headroom.toml model --corner $$corner --at records=1 --at dsel=$$setting \
	      --samples 0 --out $(call model_dir,$${corner},$${setting}); \
	    test -s $(call model_sweep,$${corner},$${setting}) \
	      || { echo "no model sweep at $$corner, setting $$setting" >&2; exit 1; }; \
	  done; \
	done

# DATASHEET PLOTS
# Not part of the test; the PNG files are committed. The model's plot puts the transistor
# points of a whole sign-off run (make signoff) on the sweeps of make model. At tt, 20 mA and 1 uF, a 3.0 V battery
# with a 400 mV drop gives code 0 and a 5.0 V battery with a 200 mV drop gives code 21. The
# loop plot is the worst case of the phase_margin row.
SIGNOFF_VALUES ?= build/signoff/headroom/spec/values.csv
PLOT_RUNS ?= model: make model; transistors: signoff run of headroom.toml

plots: all layout-plot extracted $(VENV)/bin/pytest
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements-plot.txt
	$(VENV)/bin/python scripts/plot_model.py --values $(SIGNOFF_VALUES) --run "$(PLOT_RUNS)" \
	  $(foreach corner,$(MODEL_CORNERS),--sweep $(corner)=$(call model_sweep,$(corner),0)) \
	  doc/model_sweep.png
	$(VENV)/bin/python scripts/plot_model.py --values $(SIGNOFF_VALUES) --run "$(PLOT_RUNS)" \
	  $(foreach setting,$(MODEL_SETTINGS),$(foreach corner,$(MODEL_CORNERS),\
	    --sweep $(setting):$(corner)=$(call model_sweep,$(corner),$(setting)))) \
	  doc/drop_targets.png
	signoff sim signoff/headroom.toml search --corner tt --at vdd=3.65 --at waveform=1 --samples 0
	$(VENV)/bin/python scripts/plot_search.py build/signoff/headroom.sim.search/spec/search/tt_vdd_3.65_waveform_1.0/search_wave.txt \
	  doc/search_tt.png "Search at tt, 27 C, 3.65 V battery, 20 mA, 10 uF (every block extracted)"
	signoff sim signoff/headroom.toml short --corner tt --at vdd=5.0 --at cout=1e-5 --at waveform=1 --samples 0 \
	  --out build/plots/short_tt
	$(VENV)/bin/python scripts/plot_short.py build/plots/short_tt/spec/short/tt_cout_1e-05_vdd_5.0_waveform_1.0/short_wave.txt \
	  doc/short_tt.png "Short through 0.5 ohm, tt, 5.0 V, code 21, 10 uF (every block extracted)"
	signoff sim signoff/headroom.toml psrr --corner tt --at vdd=3.0 --at drop=0.4 --at iload=0.02 --at cout=1e-6 \
	  --at waveform=1 --out build/plots/psrr_code0
	signoff sim signoff/headroom.toml psrr --corner tt --at vdd=5.0 --at drop=0.2 --at iload=0.02 --at cout=1e-6 \
	  --at waveform=1 --out build/plots/psrr_code21
	$(VENV)/bin/python scripts/plot_final_state.py psrr doc/psrr_tt.png "Ripple rejection at tt, 27 C, 20 mA, 1 uF (every block extracted)" \
	  build/plots/psrr_code0/spec/psrr/tt_cout_1e-06_drop_0.4_iload_0.02_vdd_3.0_waveform_1.0/psrr_wave.txt \
	  build/plots/psrr_code21/spec/psrr/tt_cout_1e-06_drop_0.2_iload_0.02_vdd_5.0_waveform_1.0/psrr_wave.txt
	signoff sim signoff/headroom.toml loop --corner ss_cold --at vdd=3.0 --at iload=0.02 --at cout=1e-6 --at drop=2.3 \
	  --at waveform=1 --out build/plots/loop_ss_cold
	$(VENV)/bin/python scripts/plot_final_state.py loop doc/loop_ss_cold.png \
	  "Loop gain at ss_cold, -40 C, 20 mA, 1 uF, 2.3 V drop (every block extracted)" \
	  build/plots/loop_ss_cold/spec/loop/ss_cold_cout_1e-06_drop_2.3_iload_0.02_vdd_3.0_waveform_1.0/loop_wave.txt
	signoff sim signoff/headroom.toml load_step --corner tt --at vdd=3.0 --at ilow=1e-3 --at ihigh=0.02 --at tedge=1e-6 \
	  --at cout=1e-6 --at drop=0.2 --at waveform=1 --out build/plots/load_step_tt
	$(VENV)/bin/python scripts/plot_final_state.py load_step doc/load_step_tt.png \
	  "Load step 1 to 20 mA in 1 us at tt, 27 C, 1 uF, 200 mV drop (every block extracted)" \
	  build/plots/load_step_tt/spec/load_step/tt_cout_1e-06_drop_0.2_ihigh_0.02_ilow_0.001_tedge_1e-06_vdd_3.0_waveform_1.0/load_step_wave.txt

clean:
	rm -rf build

# DATASHEET TABLE
# The table of electrical characteristics from the last `make signoff`, for doc/datasheet.md.
# DATASHEET_RUN names the run; by default the date of its values.csv and the commit checked out.
DATASHEET_VALUES := build/signoff/headroom/spec/values.csv

datasheet-table:
	$(PYTHON) scripts/datasheet_table.py $(DATASHEET_VALUES) --out build/datasheet_table.md \
	  --run "$(or $(DATASHEET_RUN),signoff run of $$(date -r $(DATASHEET_VALUES) +%F 2>/dev/null) on commit $$(git rev-parse --short HEAD))"
