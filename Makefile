# cliprim build
PYTHON ?= python3
CELLS = $(shell $(PYTHON) -m cliprim.build --list)
SCHEMATICS = bgr_core amp startup vref_filter bgr

.PHONY: all cells symbols netlist match test signoff deps clean

all: cells symbols netlist

cells:
	$(PYTHON) -m cliprim.build

symbols: cells
	$(PYTHON) -m cliprim.symbols
	for name in $(SCHEMATICS); do $(PYTHON) -m cliprim.symbols --schematic xschem/$$name.sch || exit 1; done

# xschem exits 1 without a netlist where HOME has no .xschem folder, as in CI
netlist: symbols
	@mkdir -p "$(HOME)/.xschem" build/netlist netlist
	for name in $(SCHEMATICS); do \
	  (cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist $$name.sch) || exit 1; \
	  sed 's|^\*\* sch_path: .*/xschem/\(.*\)|** Written by make netlist: xschem netlist of xschem/\1|; s|^\*\* sym_path: .*/xschem/|** sym_path: xschem/|' build/netlist/$$name.spice > netlist/$$name.spice || exit 1; \
	done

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
