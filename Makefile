# postcoilregulator

PYTHON ?= python3
SEED ?= 7
CORNER ?= slow
BENCHES ?=

.PHONY: all build test unit typ corners crossings rectstart testmode sweeps logic layout model datasheet clean

all: build layout

build:
	$(PYTHON) scripts/build_cosim.py
	$(PYTHON) scripts/build_gates.py

test: build layout
	$(PYTHON) -m pytest tests
	$(PYTHON) scripts/signoff_all.py

unit:
	$(PYTHON) -m pytest tests

typ: build layout
	$(PYTHON) scripts/simulate.py loop --corner tt --at temp=27 --out typ

corners: build layout
	$(PYTHON) scripts/simulate.py loop rectifier startup coldstart testmode setpoint --corner slow,fast --seed $(SEED) --out corners

crossings: build layout
	$(PYTHON) scripts/crossings.py $(BENCHES)

rectstart:
	$(PYTHON) scripts/rectstart_sweep.py

testmode: build layout
	$(PYTHON) scripts/simulate.py testmode --corner $(CORNER) --out testmode

sweeps:
	$(PYTHON) scripts/sweeps.py

logic:
	$(PYTHON) scripts/logic_bench.py

layout:
	$(PYTHON) scripts/layout.py

model datasheet:
	$(PYTHON) scripts/not_built.py $@

clean:
	rm -rf build
