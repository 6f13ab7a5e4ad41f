PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)

.PHONY: setup test sample signoff clean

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

signoff: sample
	signoff run signoff/jeweller.toml

clean:
	rm -rf build
