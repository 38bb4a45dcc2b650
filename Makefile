PYTHON ?= python3
CONFIG = signoff/slivet.toml

.PHONY: all build gmid netlists vamp-curve nodesets test signoff pending clean

all: build test

build: gmid netlists

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

# generated netlists are committed; this rebuilds them and fails if they differ
netlists:
	mkdir -p build/netlist
	$(PYTHON) scripts/tripdac.py --out build/netlist/slivet_tripdac.spice
	diff -u netlist/slivet_tripdac.spice build/netlist/slivet_tripdac.spice
	cp netlist/slivet_gain.spice build/netlist/slivet_gain.spice
	$(PYTHON) scripts/trimdiv.py --netlist build/netlist/slivet_gain.spice
	diff -u netlist/slivet_gain.spice build/netlist/slivet_gain.spice

# simulated inputs, committed: the typical vamp curve that places the trip taps, and the
# operating points that the sweep benches start from; rerun after a change to a block
vamp-curve:
	$(PYTHON) scripts/vamp_curve.py --out tests/cases/vamp_typical.csv

nodesets:
	$(PYTHON) scripts/nodeset.py --temp 27 --out bench/nodeset.spice
	$(PYTHON) scripts/nodeset.py --temp 115 --out bench/nodeset_hot.spice
	$(PYTHON) scripts/nodeset.py --temp 27 --core --out bench/nodeset_core.spice

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
