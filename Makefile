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

.PHONY: all venv netlists test test-python lint logic lane model pi channel crossed pair-compare signoff check clean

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

# The logic bench itself runs under sign-off (bench logic), so CI runs it once.
test: test-python lint

test-python: venv
	$(PYTHON) -m pytest -q model/tests

lint:
	tclsh tb/logic.tcl lint

logic:
	tclsh tb/logic.tcl all

lane: venv netlists
	signoff sim signoff/kudra.toml lane --corner $(CORNER)
	cp build/signoff/kudra.sim.lane/spec/lane/$(CORNER)/lane_eye.png doc/plots/lane_eye_$(CORNER).png
	# The lane's statistical eye has no tracking spread, so it must not replace the model bench's plots.
	cp build/signoff/kudra.sim.lane/spec/lane/$(CORNER)/stat_eye.png doc/plots/stat_eye_lane_$(CORNER).png
	cp build/signoff/kudra.sim.lane/spec/lane/$(CORNER)/bathtub.png doc/plots/bathtub_lane_$(CORNER).png

model: venv netlists
	signoff sim signoff/kudra.toml model --corner $(CORNER)
	cp build/signoff/kudra.sim.model/spec/model/$(CORNER)/stat_eye.png doc/plots/stat_eye_$(CORNER).png
	cp build/signoff/kudra.sim.model/spec/model/$(CORNER)/bathtub.png doc/plots/bathtub_$(CORNER).png

pi: venv netlists
	signoff sim signoff/kudra.toml pi --corner $(CORNER)

channel: venv
	signoff sim signoff/kudra.toml channel

# Outside CI: the short block benches at the crossed corners, one ngspice at a time
crossed: venv netlists
	tclsh bench/crossed.tcl

# Drawn sampler pair against its schematic (VIEW=schematic|extracted|both, CORNER=... for some corners)
pair-compare: netlists
	tclsh bench/pair_compare.tcl $(if $(VIEW),-view $(VIEW)) $(if $(filter-out file,$(origin CORNER)),$(foreach corner,$(CORNER),-corner $(corner))) -jobs $(PAIR_JOBS)

signoff: venv netlists
	signoff run signoff/kudra.toml

check:
	bash .ci/run

clean:
	rm -rf build
