# BELAY: build, sign off and characterise (make all), or run the CI tests (make test).
# Both create the project's own venv (.venv, with Hdl21 and sky130-hdl21) first.
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export PYTHONPATH := $(CURDIR)
JOBS ?= $(shell nproc)

.PHONY: all test corners mc model venv clean fixtures

all: venv model
	$(PYTHON) -m belay.flow full --jobs $(JOBS)
	$(PYTHON) -m belay.sim.pwl_attempts --jobs $(JOBS)
	$(PYTHON) -m belay.sizing

# The model behind spec/design.yaml: the kit's mismatch, the oscillator's OTA unit (tests/cases/ota_unit_results.json),
# the exponents, the per-code sets, the study, docs/model.md, docs/sizing.md
model: venv
	$(PYTHON) -m belay.sim.mismatch --out build/model/mismatch.json
	$(PYTHON) -m belay.sim.ota_unit_bench --out build/model/ota_unit.json --seeds 100 --jobs $(JOBS)
	cp build/model/ota_unit.json tests/cases/ota_unit_results.json
	$(PYTHON) -m belay.model lle
	$(PYTHON) -m belay.model codes --jobs $(JOBS)
	$(PYTHON) -m belay.model study --jobs $(JOBS)
	$(PYTHON) -m belay.model doc
	$(PYTHON) -m belay.sizing

test: venv
	@bash .ci/check_tools
	@echo "== stage: model short"; time $(PYTHON) -m belay.model short
	@echo "== stage: flow short"; time $(PYTHON) -m belay.flow short --jobs $(JOBS)
	@echo "== stage: pytest"; time $(PYTHON) -m pytest -q tests --durations=15 -p no:cacheprovider

corners: venv
	$(PYTHON) -m belay.flow corners --jobs $(JOBS)

mc: venv
	$(PYTHON) -m belay.flow mc --jobs $(JOBS)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@bash .ci/check_tools
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build

# Files taken from elsewhere, copied (never retyped) into tests/fixtures/: the statement of work the
# specification is held against; from PVT-Robust CMOS Programmable Chaotic Oscillator (Electronics
# 2018), Section 2's paragraph with the published largest Lyapunov exponents at a = b = c = d1 = 0.7,
# and Section 4, Table 7 (the decoder's truth table, which tests/test_pwl_cells.py holds
# belay.cells.decoder against). tests/fixtures/README.md lists each file.
SOW ?= ../shared/reference/statement-of-work.txt
PAPER ?= ../shared/reference/pvt-robust-cmos-programmable-chaotic-oscillator-2018.txt
fixtures:
	cp $(SOW) tests/fixtures/statement-of-work.txt
	sed -n '/When the coefficient values are fixed to 0.7/,/seven scrolls\./p' $(PAPER) > tests/fixtures/lle_published.txt
	sed -n '/^ *Table 7\. Decoder 3-to-7-bit control/,/^1 1 1 /p' $(PAPER) > tests/fixtures/decoder_table7.txt
