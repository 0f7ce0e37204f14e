PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CELLS ?= nand3_1 inv_8

.PHONY: run test build unit signoff clean

$(BIN)/efset: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

# main job: extraction of the six cells, device tables with their playback check, then Q_sat, critical
# charge and pulse models of the built cells
run: $(BIN)/efset
	$(BIN)/efset extract
	$(BIN)/efset tables
	$(BIN)/efset run $(CELLS)

build: run

unit: $(BIN)/efset
	$(BIN)/pytest -q

signoff: build
	signoff run signoff/efset_hd.toml

test: build
	$(BIN)/pytest -q
	signoff run signoff/efset_hd.toml

clean:
	rm -rf build
