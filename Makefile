# cliprim build
PYTHON ?= python3
CELLS = $(shell $(PYTHON) -m cliprim.build --list)

.PHONY: all cells symbols netlist match test signoff deps clean

all: cells symbols netlist

cells:
	$(PYTHON) -m cliprim.build

symbols: cells
	$(PYTHON) -m cliprim.symbols
	$(PYTHON) -m cliprim.symbols --schematic xschem/bgr_core.sch

# xschem exits 1 without a netlist where HOME has no .xschem folder, as in CI
netlist: symbols
	@mkdir -p "$(HOME)/.xschem" build/netlist netlist
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist bgr_core.sch
	sed 's|^\*\* sch_path: .*/xschem/\(.*\)|** Written by make netlist: xschem netlist of xschem/\1|' build/netlist/bgr_core.spice > netlist/bgr_core.spice

match: cells
	$(PYTHON) -m cliprim.matching $(addprefix build/,$(CELLS))

# Install what the tests import where it is missing
deps:
	@$(PYTHON) -c "import pytest, klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet "pytest>=7" "klayout>=0.28"

test: deps
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/refbias.toml

clean:
	rm -rf build
