PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# cells whose models the sign-off plays back, and the cells that make run bisects
CELLS ?= nand3_1 inv_8 a211oi_2 mux2_1 dlxtp_1 dfxtp_1
ALL ?= $(CELLS)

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
	$(BIN)/efset qcrit $(ALL)
	$(BIN)/efset models $(ALL)

# what the tests and the sign-off read: extraction, device tables and the pulse models written from the
# committed results, then a named sample bisected afresh against those results
build: $(BIN)/efset
	$(BIN)/efset extract
	$(BIN)/efset tables
	$(BIN)/efset models $(CELLS)
	$(BIN)/efset sample $(CELLS)

unit: $(BIN)/efset
	$(BIN)/pytest -q

signoff: build
	signoff run signoff/efset_hd.toml

test: build
	$(BIN)/pytest -q
	signoff run signoff/efset_hd.toml

clean:
	rm -rf build
