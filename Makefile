# glasense build and test

PYTHON ?= .venv/bin/python
CONFIG := signoff/glasense.toml

.PHONY: all venv column test netlists benches cosim tables layout signoff sim margin-record model-record crossings \
	logic flow flip-record offset-attribution clean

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

# margin search wrapped for d_cosim, run by the search testbench
cosim: build/cosim/search.vvp

build/cosim/search.vvp: benches/search_cosim.sv rtl/margin_search.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s search_cosim -o $@ $^

tables: venv
	$(PYTHON) design/tables.py

# drawn core and doc/layout.png
layout: venv
	$(PYTHON) layout/core.py

# main job: write and read the column at typical
column: venv layout
	@mkdir -p build
	signoff sim $(CONFIG) column --corner tt | tee build/column.log
	@grep -q "^row column_rw_tt, met" build/column.log

test: venv
	$(PYTHON) -m pytest -q tests

# one bench at one corner, e.g. make sim BENCH=delay CORNER=ss
BENCH ?= column
CORNER ?= tt
sim: venv layout cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: venv layout cosim
	signoff run $(CONFIG)

# margin-mode offset and delay at every corner, outside CI; DRY_RUN=1 only prints the runs
CORNERS ?= tt ss ff sf fs
SAMPLES ?= 30
CORES ?= 2
margin-record: venv layout
	$(PYTHON) benches/margin_record.py --config $(CONFIG) --corners $(CORNERS) --samples $(SAMPLES) \
		--cores $(CORES) --output build/margin-record.md $(if $(DRY_RUN),--dry-run)

# model over supply and temperature at every process corner, outside CI
model-record: venv layout
	$(PYTHON) benches/model_record.py --config $(CONFIG) --corners $(CORNERS) --cores $(CORES) \
		--output build/model-record.md $(if $(DRY_RUN),--dry-run)

# offset sigma of each device group alone on the schematic core, outside CI
ATTRIBUTION_CORNERS ?= tt,ss,sf
offset-attribution: venv
	$(PYTHON) benches/offset_attribution.py --corners $(ATTRIBUTION_CORNERS) --samples 8 --seed 1 --cores $(CORES) \
		--output doc/offset-attribution.md

# shortest testbench of each block at the crossings of the ranges, outside CI
CROSSINGS := signoff/crossings/glasense.toml
CROSSING_CORNERS ?= ss ss_hot ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES ?= cancel inject delay column
crossings: venv layout
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P $(CORES) -n 2 bash -c 'set -o pipefail; echo "crossings: $$0 at $$1"; \
	    signoff sim $(CROSSINGS) $$0 --corner $$1 --out build/crossings/$$0-$$1 | grep -E "^$$0 |^row " | sed "s/^/[$$1] /"'

# margin search: Icarus testbench and reset test, then the stock OpenROAD flow in build/flow
logic: venv
	$(PYTHON) rtl/tb/run.py --out build/logic

flow: venv
	$(PYTHON) flow/run.py --out build/flow

# flip codes that the search reports over many random columns, outside CI
FLIP_COLUMNS ?= 10000
flip-record: venv
	@mkdir -p build
	$(PYTHON) rtl/tb/run.py --out build/flip-record --record $(FLIP_COLUMNS) | tee build/flip-record.log

clean:
	rm -rf build spec
