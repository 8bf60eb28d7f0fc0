PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= function
CORNER ?= tt
VCTRL ?= 0.6

.PHONY: all demo test pytest signoff sim decks crossings layout layout-png clean

all: decks layout

# Loop benches are typed out by a script; remake them when it changes.
decks:
	$(PYTHON) benches/make_decks.py

# Drawn core (fvc, opamp): GDS for the core configuration, pictures for the docs.
layout:
	$(PYTHON_EXE) layout/core.py --out build/layout

layout-png:
	$(PYTHON_EXE) layout/core.py --out build/layout --png doc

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
