PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml %.part.toml,$(CONFIGS))
BENCH ?= function
CORNER ?= tt
VCTRL ?= 0.6

.PHONY: all demo test pytest signoff sim decks crossings layout layout-png flow model-params model-sweep datasheet clean

all: decks layout

# Loop benches are typed out by a script; remake them when it changes.
decks:
	$(PYTHON) benches/make_decks.py

# Drawn core (fvc, opamp): GDS for the core configuration, pictures for the docs, and the netlists
# that every bench simulates: Magic's, with sa and sb on each finger and without the coupling that
# Magic counts through the MIM top plates. The fvc keeps that coupling across C_int, because signoff
# takes an own netlist only with at least half of Magic's capacitance (signoff/pending). A layout
# that does not match its schematic gets no netlist, and signoff run fails on lvs.
layout:
	$(PYTHON_EXE) layout/core.py --out build/layout
	rm -f build/layout/*.pex.spice
	@if signoff extract layout/extract.toml; then \
		$(PYTHON) layout/annotate.py --magic build/extracted/fvc.spice --devices build/layout/fvc.devices.json \
			--out build/layout/fvc.pex.spice --keep sum/vc && \
		$(PYTHON) layout/annotate.py --magic build/extracted/opamp.spice --devices build/layout/opamp.devices.json \
			--out build/layout/opamp.pex.spice; \
	else \
		echo "layout: Magic's netlist does not match the schematic, so no netlist is written for the benches"; \
	fi

layout-png:
	$(PYTHON_EXE) layout/core.py --out build/layout --png doc

# Control logic through the stock OpenROAD flow; rewrites circuits/monoloop_ctrl.spice,
# which the ctrl_flow bench then checks against each run of the flow.
flow:
	$(PYTHON) flow/run.py --write

# Loop model parameter files at each corner, then its sweeps (outside CI)
MODEL_RUNS ?= build/model

model-params:
	@for corner in tt slow fast; do \
		signoff sim signoff/monoloop.toml model --corner $$corner --out $(MODEL_RUNS)/$$corner || exit 1; \
	done

model-sweep:
	$(PYTHON) model/sweep.py $(MODEL_RUNS)

# Datasheet and its plots from the reports of a whole signoff run of both configurations
RUN ?=
datasheet:
	@test -n "$(RUN)" || { echo 'make datasheet RUN="clean-clone CI run of DATE on commit HASH"'; exit 2; }
	$(PYTHON) doc/make_datasheet.py --run "$(RUN)"

demo:
	$(PYTHON) benches/demo.py $(VCTRL)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

sim:
	signoff sim signoff/monoloop.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# Block benches at the crossings of the supply, temperature and process ranges (outside CI)
crossings:
	$(PYTHON) benches/crossings.py --jobs 2
