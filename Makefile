# Kudra receive slice: netlists, tests, benches and sign-off

SHELL := /bin/bash
PYTHON_BOOT ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := rx_term ctle bias clk_receiver pi sampler_pair retimer demux5 div5
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt_1v20_27c
PAIR_JOBS ?= 2
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/model

.PHONY: all venv netlists layout extract layout-plot test test-python lint logic lane lane-mismatch model pi channel crossed pair-compare eyescan training flow signoff check run-times datasheet-table clean

all: netlists

venv: $(VENV)/done

$(VENV)/done: model/requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r model/requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem reads ~/.xschem, and parallel runs need the undo buffer in memory.
# top_is_subckt only takes effect from the command line, not from the rc file.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist $*.sch > ../build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no .subckt $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }

layout: build/layout/sampler_pair.gds

# Magic ends a batch script that failed in its interpreter with status 0; the script
# exits by itself on errors and a missing port label, and we check the GDS as well.
build/layout/sampler_pair.gds: layout/sampler_pair.tcl
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/sampler_pair.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { grep -A3 "^sampler_pair.tcl:" build/layout/magic.log; \
		echo "magic failed on layout/sampler_pair.tcl (see build/layout/magic.log)"; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/magic.log)"; exit 1; }

# Magic gives one device a finger; parallel fingers become one device with m, for ngspice's sake.
extract: build/extracted/sampler_pair.merged.spice

build/extracted/sampler_pair.merged.spice: build/layout/sampler_pair.gds build/netlist/sampler_pair.spice layout/merge_parallel.tcl
	signoff extract -D merged= --to build/extracted/magic signoff/sampler_pair.toml sampler_pair
	tclsh layout/merge_parallel.tcl build/extracted/magic/sampler_pair.spice $@

layout-plot: build/layout/sampler_pair.gds
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE (KLayout's Python) is not set"; exit 1; }
	$$PYTHON_EXE layout/render.py build/layout/sampler_pair.gds doc/plots/sampler_pair_layout.png

# The logic bench itself runs under sign-off (bench logic), so CI runs it once.
test: test-python lint

test-python: venv
	$(PYTHON) -m pytest -q model/tests

lint:
	tclsh tb/logic.tcl lint

logic:
	tclsh tb/logic.tcl all

lane: venv netlists extract
	signoff sim signoff/kudra.toml lane --corner $(CORNER)
	cp build/signoff/kudra.sim.lane/spec/lane/$(CORNER)/lane_eye.png doc/plots/lane_eye_$(CORNER).png
	cp build/signoff/kudra.sim.lane/spec/lane/$(CORNER)/stat_eye.png doc/plots/stat_eye_$(CORNER).png
	cp build/signoff/kudra.sim.lane/spec/lane/$(CORNER)/bathtub.png doc/plots/bathtub_$(CORNER).png

# Outside CI: the lane at two fixed mismatch samples at tt, each finding its own trims first
lane-mismatch: venv netlists extract
	KUDRA_SPICE_JOBS=$${KUDRA_SPICE_JOBS:-2} tclsh bench/lane_mismatch.tcl

# The model bench has one corner, so CORNER does not apply to it.
MODEL_CORNER := ss_1v14_105c
model: venv netlists extract
	signoff sim signoff/kudra.toml model --corner $(MODEL_CORNER)
	cp build/signoff/kudra.sim.model/spec/model/$(MODEL_CORNER)/stat_eye.png doc/plots/stat_eye_$(MODEL_CORNER).png
	cp build/signoff/kudra.sim.model/spec/model/$(MODEL_CORNER)/bathtub.png doc/plots/bathtub_$(MODEL_CORNER).png

pi: venv netlists extract
	signoff sim signoff/kudra.toml pi --corner $(CORNER)

channel: venv
	signoff sim signoff/kudra.toml channel

# Outside CI: the short block benches at the crossed corners, one ngspice at a time
crossed: venv netlists extract
	tclsh bench/crossed.tcl

# Drawn sampler pair against its schematic (VIEW=schematic|extracted|both, CORNER=... for some corners)
pair-compare: netlists extract
	tclsh bench/pair_compare.tcl $(if $(VIEW),-view $(VIEW)) $(if $(filter-out file,$(origin CORNER)),$(foreach corner,$(CORNER),-corner $(corner))) -jobs $(PAIR_JOBS)

# The logic's eye scan on the model's table of each corner, two runs at a time, and its plots
SCAN_CORNERS := tt_1v20_27c ss_1v14_105c ff_1v26_m5c
eyescan: venv
	tclsh tb/logic.tcl eyescan build/eyescan $(SCAN_CORNERS:%=tests/cases/logic/table_%.txt)
	for corner in $(SCAN_CORNERS); do \
		$(PYTHON) -m kudra.plots eye-scan build/eyescan/$$corner/eyescan.log tests/cases/logic/table_$$corner.txt \
			--out doc/plots/eye_scan_$$corner.png || exit 1; \
	done

# Start-up of the logic on the model's table, traced (TRAINING_CORNERS=... for others)
TRAINING_CORNERS ?= tt_1v20_27c
training: venv
	for corner in $(TRAINING_CORNERS); do \
		tclsh tb/logic.tcl training tests/cases/logic/table_$$corner.txt build/training/$$corner || exit 1; \
		$(PYTHON) -m kudra.training build/training/$$corner/training.log --title $$corner --words 68 \
			--out doc/plots/training_$$corner.png || exit 1; \
	done

# The logic through the kit's OpenROAD flow, timed at its slow and fast Liberty corners
flow:
	tclsh flow/run.tcl

signoff: venv netlists extract
	signoff run signoff/kudra.toml

check:
	bash .ci/run

# Wall and CPU seconds of every bench run that the sign-off runs left in RUN_FOLDERS
RUN_FOLDERS ?= build/signoff/kudra build/signoff/sampler_pair
run-times:
	tclsh bench/run_times.tcl $(RUN_FOLDERS)

# Results table of doc/datasheet.md from a finished run: RESULTS is its build/signoff folder,
# RUN_NAME the words that the datasheet names the run by.
RESULTS ?= build/signoff
datasheet-table: venv
	@test -n "$(RUN_NAME)" || { echo "RUN_NAME must name the run, e.g. RUN_NAME='the clean-clone CI run of ...'"; exit 1; }
	$(PYTHON) -m kudra.datasheet_table --name "$(RUN_NAME)" --pending signoff/pending --update doc/datasheet.md \
		--run signoff/kudra.toml $(RESULTS)/kudra/spec/values.csv \
		--run signoff/sampler_pair.toml $(RESULTS)/sampler_pair/spec/values.csv

clean:
	rm -rf build
