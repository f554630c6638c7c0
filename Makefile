# cliprim build
PYTHON ?= python3
CELLS := pnp_array_W3p40L3p40 pnp_array_W0p68L0p68 guard_ring_ptap

.PHONY: all cells match test signoff deps clean

all: cells

cells:
	$(PYTHON) -m cliprim.build $(CELLS)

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
