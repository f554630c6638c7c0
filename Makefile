# cliprim build
PYTHON ?= python3
CELLS = $(shell $(PYTHON) -m cliprim.build --list)

.PHONY: all cells match test signoff deps clean

all: cells

cells:
	$(PYTHON) -m cliprim.build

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
