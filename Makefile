# Avocet flow. `make` signs off every block and writes the datasheets; `make test` passes the tests.
# Step targets take BLOCKS=... (default: every block with benches) and MODE=full|ci.
# PDK names the kit; it must be the kit the blocks' spec.yaml names (avocet refuses otherwise).
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
BLOCKS ?=
MODE ?= full
VENV := .venv
PEXVENV := .venv-pex
AVOCET := $(VENV)/bin/avocet --kit $(PDK)
# klayout-pex needs Python >= 3.12: the first such interpreter on PATH that can make a venv
PYPEX := $(firstword $(foreach p,python3.12 python3.13 python3.14,$(shell $(p) -c 'import sys, venv, ensurepip; print(sys.executable)' 2>/dev/null)))

.PHONY: all setup signoff sim mc layout drc lvs pex faults datasheet check test release clean

all: signoff

setup: $(VENV)/.done $(PEXVENV)/.done

$(VENV)/.done: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	$(VENV)/bin/pip install -q --no-deps -e .
	touch $@

$(PEXVENV)/.done: requirements-pex.txt
	@test -n "$(PYPEX)" || { echo "setup: no Python >= 3.12 on PATH (python3.12, python3.13, python3.14): klayout-pex needs one" >&2; exit 1; }
	$(PYPEX) -m venv $(PEXVENV)
	$(PEXVENV)/bin/pip install -q -r requirements-pex.txt
	touch $@

signoff: setup
	$(AVOCET) signoff $(BLOCKS) --mode $(MODE)

sim pex: setup
	$(AVOCET) $@ $(BLOCKS) --mode $(MODE)

mc layout drc lvs faults datasheet: setup
	$(AVOCET) $@ $(BLOCKS)

check: setup
	$(AVOCET) check

test: setup
	$(VENV)/bin/python -m pytest -v --durations=15

release: setup
	$(AVOCET) release $(VERSION)

clean:
	rm -rf build build-test runs
