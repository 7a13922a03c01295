SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold slow_hot fast_cold
export TMPDIR := /tmp
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: all cosim tables sim corners test check pending layout merged layout-plot model model-corners longruns datasheet testmode logic flow clean

all: cosim

# the project's virtual environment, for the targets that run outside CI; CI makes its own
VENV := build/venv
IN_VENV := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
$(VENV)/.ready:
	test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest gdstk matplotlib
	touch $@

# sequencer for ngspice's d_cosim
build/sequencer_cosim.vvp: rtl/sequencer.sv benches/sequencer_cosim.v
	mkdir -p build
	iverilog -g2012 -o $@ -s sequencer_cosim benches/sequencer_cosim.v rtl/sequencer.sv

cosim: build/sequencer_cosim.vvp

tables:
	$(PYTHON) tables/gmid.py --corner tt

# prints every row's verdict; fails only when the run itself gave no figures
sim: cosim merged
	-$(SIGNOFF) sim signoff/rectifier.toml steady --corner tt
	@grep -Eq '^efficiency,tt,-?[0-9]' build/signoff/rectifier.sim.steady/spec/values.csv \
	  || { echo "make sim: the steady run at tt gave no figures"; exit 1; }

# the steady bench at each corner and the mismatch run; fails only when a run gave no figures
corners: cosim merged
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/rectifier.toml steady --corner $$corner; \
	  grep -Eq "^efficiency,$$corner,-?[0-9]" build/signoff/rectifier.sim.steady/spec/values.csv \
	    || { echo "make corners: the steady run at $$corner gave no figures"; exit 1; }; \
	done
	-$(SIGNOFF) sim signoff/rectifier.toml mismatch --corner tt --samples 30
	@grep -Eq '^regulation_mismatch_p1,"tt, .*,-?[0-9]' build/signoff/rectifier.sim.mismatch/spec/values.csv \
	  || { echo "make corners: the mismatch run gave no figures"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# drawn comparator, and its picture in doc/
layout:
	$(PYTHON) layout/adiode_p.py --out build/gds/adiode_p.gds

# Magic's netlist of the drawn comparator with its identical parallel fingers merged, for the whole-circuit
# benches; signoff/adiode_p.toml keeps Magic's own
merged: layout
	$(SIGNOFF) extract signoff/adiode_p.toml adiode_p
	$(PYTHON) layout/merge_fingers.py build/extracted/adiode_p.spice --out build/merged/adiode_p.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/adiode_p.gds doc/adiode_p_layout.png

check: cosim test merged
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# sequencer testbench against its reference model, with the reset test
logic:
	$(PYTHON) benches/logic/run.py --work build/logic

# stock OpenROAD flow on the sequencer, with its slacks and violations
flow:
	$(PYTHON) flow/bench.py --work build/sequencer

pending:
	@cat signoff/pending

# one production test mode on the whole rectifier at typical, coil removed (make testmode TM=3)
TM ?= 3
testmode: $(VENV)/.ready cosim
	$(IN_VENV) $(MAKE) merged
	-TESTER_TM=$(TM) $(IN_VENV) $(SIGNOFF) sim signoff/rectifier.toml tester --corner tt
	@grep -E '^[a-z0-9_]+ = -?[0-9]' build/signoff/rectifier.sim.tester/spec/tester/tt/command.log \
	  || { echo "make testmode: the run of TM=$(TM) gave no figures"; exit 1; }

# waveforms at typical, run afresh each time (make -j2 datasheet runs both decks at once); a
# missed row does not stop the plots, a run without its data does
.PHONY: datasheet-layout datasheet-steady datasheet-startup
datasheet-layout: $(VENV)/.ready
	$(IN_VENV) $(MAKE) layout-plot

datasheet-steady datasheet-startup: datasheet-layout cosim
	$(IN_VENV) $(MAKE) merged
	-$(IN_VENV) $(SIGNOFF) sim signoff/rectifier.toml $(@:datasheet-%=%) --corner tt
	test -s build/signoff/rectifier.sim.$(@:datasheet-%=%)/spec/$(@:datasheet-%=%)/tt/$(@:datasheet-%=%).dat

datasheet: datasheet-steady datasheet-startup
	$(VENV)/bin/python benches/figures.py --corner tt --out doc \
	  --steady build/signoff/rectifier.sim.steady/spec/steady/tt/steady.dat \
	  --startup build/signoff/rectifier.sim.startup/spec/startup/tt/startup.dat


# the model bench at tt: block characterisation, the model and its own transistor run; fails only when the run
# gave no figures
model: $(VENV)/.ready cosim
	$(IN_VENV) $(MAKE) merged
	-$(IN_VENV) $(SIGNOFF) sim signoff/rectifier.toml model --corner tt
	@grep -Eq '^model_agreement,tt,-?[0-9]' build/signoff/rectifier.sim.model/spec/values.csv \
	  || { echo "make model: the model run at tt gave no figures"; exit 1; }

# the model bench at the four corners, each corner's parameters and log kept in build/model
MODEL_RUNS := build/signoff/rectifier.sim.model/spec/model
model-corners: $(VENV)/.ready cosim
	$(IN_VENV) $(MAKE) merged
	-$(IN_VENV) $(SIGNOFF) sim signoff/rectifier.toml model --corner $(subst $(space),$(comma),$(CORNERS))
	for corner in $(CORNERS); do \
	  mkdir -p build/model/$$corner; \
	  cp $(MODEL_RUNS)/$$corner/parameters.json build/model/$$corner/parameters.json \
	    || { echo "make model-corners: the model run at $$corner gave no parameters"; exit 1; }; \
	  cp $(MODEL_RUNS)/$$corner/command.log build/model/$$corner/command.log; \
	done

# long records on the model from build/model, the transistors' start-up alone into 10 nF at fast_cold, and
# the efficiency plot; doc/longruns.rst and doc/efficiency_load.png are generated
STARTUP_ALONE := build/signoff/rectifier.sim.startup_alone/spec/startup_alone/fast_cold/post.log
longruns: model-corners
	-$(IN_VENV) $(SIGNOFF) sim signoff/rectifier.toml startup_alone --corner fast_cold
	$(VENV)/bin/python -m model.longruns --runs build/model --startup-alone $(STARTUP_ALONE) --out doc/longruns.rst
	$(VENV)/bin/python -m model.plots --sweep build/longruns_efficiency.csv --runs build/model --out doc/efficiency_load.png

clean:
	rm -rf build
