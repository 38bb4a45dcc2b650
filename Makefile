PYTHON ?= python3
CONFIG = signoff/slivet.toml

.PHONY: all build gmid netlists test signoff pending clean

all: build test

build: gmid netlists

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

# generated netlists are committed; this rebuilds them and fails if they differ
netlists:
	$(PYTHON) scripts/tripdac.py --out build/netlist/slivet_tripdac.spice
	diff -u netlist/slivet_tripdac.spice build/netlist/slivet_tripdac.spice

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
