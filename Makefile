PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)

EXTRACTED_CELLS := $(shell awk '$$2 == "extracted" {print $$1}' cells/netlists.txt)
CELLS ?= $(EXTRACTED_CELLS)
HD_CELLS = $(filter sky130_fd_sc_hd__%,$(CELLS))
HDLL_CELLS = $(filter sky130_fd_sc_hdll__%,$(CELLS))

.PHONY: setup test sample signoff extracted clean

$(BIN)/jeweller: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

setup: $(BIN)/jeweller

test: setup
	$(BIN)/python -m pytest -q tests

sample: setup
	$(BIN)/jeweller char --sample signoff/sample.txt --out build/lib --jobs $(JOBS)

# The kit's layouts extracted by signoff, the netlists that it simulates. Only the netlists are kept, since the GDS
# beside them is the kit's own.
# Each library's cells take the configuration of their own kit.
extracted:
	$(if $(HD_CELLS),signoff extract signoff/jeweller.toml $(HD_CELLS) --to build/extracted)
	$(if $(HDLL_CELLS),signoff extract signoff/jeweller_hdll.toml $(HDLL_CELLS) --to build/extracted)
	mkdir -p netlists/extracted
	for cell in $(CELLS); do cp build/extracted/$$cell.spice netlists/extracted/; done

signoff: sample
	signoff run signoff/jeweller.toml
	signoff run signoff/jeweller_hdll.toml

clean:
	rm -rf build
