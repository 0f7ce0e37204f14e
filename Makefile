PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# cells whose models the sign-off plays back, and the cells that make run bisects
CELLS ?= nand3_1 inv_8 a211oi_2 mux2_1 dlxtp_1 dfxtp_1
ALL ?= $(CELLS)

.PHONY: run test build unit signoff clean

# each step prints the time it starts, so that a CI log gives the time of every step
step = @echo "== $$(date +%T) $(1)" && $(1)

$(BIN)/efset: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

# main job: extraction of the six cells, device tables with their playback check, Q_sat and critical charge by
# ngspice bisection and by the solver, the pulse models, the proof of every node-state, the report plots, the FO4
# proof, the kit median of every arc in ngspice with and without the diffusion contacts, and the speed of the
# solver against ngspice over the map of the four combinational cells, one core each
run: $(BIN)/efset
	$(call step,$(BIN)/efset extract)
	$(call step,$(BIN)/efset tables)
	$(call step,$(BIN)/efset qcrit $(ALL))
	$(call step,$(BIN)/efset models $(ALL))
	$(call step,$(BIN)/efset prove)
	$(call step,$(BIN)/efset report)
	$(call step,$(BIN)/efset --workers 1 fo4)
	$(call step,$(BIN)/efset kitmedian)
	$(call step,$(BIN)/efset benchmark --jobs 4)

# what the tests and the sign-off read: extraction, device tables, the pulse models with the solver's Q_sat, a
# named sample bisected afresh in ngspice against the committed results, the FO4 proof of the solver, and the
# proof of its critical charge and pulse widths on that sample at one, two and four loads
build: $(BIN)/efset
	$(call step,$(BIN)/efset extract)
	$(call step,$(BIN)/efset tables)
	$(call step,$(BIN)/efset models $(CELLS))
	$(call step,$(BIN)/efset sample $(CELLS))
	$(call step,$(BIN)/efset fo4)
	$(call step,$(BIN)/efset prove --sample)

unit: $(BIN)/efset
	$(call step,$(BIN)/pytest -q)

signoff: build
	$(call step,signoff run signoff/efset_hd.toml)

test: build
	$(call step,$(BIN)/pytest -q)
	$(call step,signoff run signoff/efset_hd.toml)

clean:
	rm -rf build
