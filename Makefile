SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold slow_hot fast_cold
export TMPDIR := /tmp

.PHONY: all cosim tables sim corners test check pending layout layout-plot model model-corners longruns datasheet testmode clean

all: cosim

# sequencer for ngspice's d_cosim
build/sequencer_cosim.vvp: rtl/sequencer.sv benches/sequencer_cosim.v
	mkdir -p build
	iverilog -g2012 -o $@ -s sequencer_cosim benches/sequencer_cosim.v rtl/sequencer.sv

cosim: build/sequencer_cosim.vvp

tables:
	$(PYTHON) tables/gmid.py --corner tt

# prints every row's verdict; fails only when the run itself gave no figures
sim: cosim layout
	-$(SIGNOFF) sim signoff/rectifier.toml steady --corner tt
	@grep -Eq '^efficiency,tt,-?[0-9]' build/signoff/rectifier.sim.steady/spec/values.csv \
	  || { echo "make sim: the steady run at tt gave no figures"; exit 1; }

# the steady bench at each corner and the mismatch run; fails only when a run gave no figures
corners: cosim layout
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

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/adiode_p.gds doc/adiode_p_layout.png

check: cosim test layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

# the model bench at tt: block characterisation, the model and its own transistor run; fails only when the run
# gave no figures
model: cosim layout
	-$(SIGNOFF) sim signoff/rectifier.toml model --corner tt
	@grep -Eq '^model_agreement,tt,-?[0-9]' build/signoff/rectifier.sim.model/spec/values.csv \
	  || { echo "make model: the model run at tt gave no figures"; exit 1; }

# the model bench at each corner, its parameters and figures kept in build/model for longruns
model-corners: cosim layout
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/rectifier.toml model --corner $$corner; \
	  mkdir -p build/model/$$corner; \
	  cp build/signoff/rectifier.sim.model/spec/model/$$corner/parameters.json \
	     build/model/$$corner/parameters.json \
	    || { echo "make model-corners: the model run at $$corner gave no parameters"; exit 1; }; \
	  cp build/signoff/rectifier.sim.model/spec/model/$$corner/command.log build/model/$$corner/command.log; \
	done

# long records on the model from the parameters in build/model, and the datasheet plot (needs matplotlib)
longruns:
	$(PYTHON) -m model.longruns --runs build/model --out doc/longruns.rst
	$(PYTHON) -m model.plots --sweep build/longruns_efficiency.csv --runs build/model --out doc/efficiency_load.png

datasheet testmode:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
