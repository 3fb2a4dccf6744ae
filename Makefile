# BELAY: build, sign off and characterise (make all), or run the CI tests (make test).
# Both create the project's own venv (.venv, with Hdl21 and sky130-hdl21) first.
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export PYTHONPATH := $(CURDIR)
JOBS ?= $(shell nproc)

.PHONY: all test corners mc venv clean fixtures

all: venv
	$(PYTHON) -m belay.flow full --jobs $(JOBS)

test: venv
	@echo "== stage: flow short"; time $(PYTHON) -m belay.flow short --jobs $(JOBS)
	@echo "== stage: pytest"; time $(PYTHON) -m pytest -q tests --durations=15 -p no:cacheprovider

corners: venv
	$(PYTHON) -m belay.flow corners --jobs $(JOBS)

mc: venv
	$(PYTHON) -m belay.flow mc --jobs $(JOBS)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build

# Files taken from elsewhere, copied (never retyped) into tests/fixtures/: the brief the spec is held against.
BRIEF ?= ../shared/reference/statement-of-work.txt
fixtures:
	cp $(BRIEF) tests/fixtures/statement-of-work.txt
