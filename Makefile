# Reicoil build and checks

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= 8

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists venv lane logic logic-train crossed plots test signoff check clean

all: netlists

# Netlist each leaf schematic as a subcircuit
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch scripts/netlist.tcl
	@mkdir -p $(@D)
	tclsh scripts/netlist.tcl $(XSCHEMRC) $< $@

# Python for the model and the channel test
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Lane at the typical corner, its progress shown as it runs
lane: netlists venv
	@sh scripts/follow.sh lane tt build/lane

# Logic bench and its reset test
logic:
	tclsh scripts/logic.tcl

# Training on one front end: make logic-train FRONTEND=... CODES=...
logic-train:
	tclsh scripts/logic.tcl train $(FRONTEND) $(CODES)

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSED := ss_cold,ff_hot_low,ff_hot_high,ss_passives_low,ff_passives_high
CROSSED_BENCHES := dll pulse offset delay clock
crossed: netlists
	signoff sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 \
	  -j $(JOBS) --out build/crossed

# Plots in doc/, the eye from the last make lane
plots: venv
	$(PYTHON) model/plot_channel.py
	$(PYTHON) model/plot_lane_eye.py build/lane/spec/lane/tt

# Own tests of the measurement code and the channel
test: netlists venv
	tclsh tests/all.tcl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Sign-off of every configuration, then the open items
signoff: netlists venv
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build spec
