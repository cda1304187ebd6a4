# glasense build and test

PYTHON ?= .venv/bin/python
CONFIG := signoff/glasense.toml

.PHONY: all venv column test netlists benches tables layout signoff sim clean

all: netlists benches

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch .venv/bin/python

# generated netlists and testbenches
netlists: venv
	$(PYTHON) cells/make_column.py

benches: venv
	$(PYTHON) benches/make_benches.py

tables: venv
	$(PYTHON) design/tables.py

# drawn core, its LVS netlist and doc/layout.png
layout: venv
	$(PYTHON) layout/core.py

# main job: write and read the column at typical
column: venv
	signoff sim $(CONFIG) column --corner tt

test: venv
	$(PYTHON) -m pytest -q tests

# one bench at one corner, e.g. make sim BENCH=delay CORNER=ss
BENCH ?= column
CORNER ?= tt
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: venv
	signoff run $(CONFIG)

clean:
	rm -rf build spec
