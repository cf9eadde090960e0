# Avocet flow. `make` signs off every block and writes the datasheets; `make test` passes the tests.
# Step targets take BLOCKS=... (default: every block with benches) and MODE=ci|full.
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
BLOCKS ?=
MODE ?= full
VENV := .venv
PEXVENV := .venv-pex
AVOCET := $(VENV)/bin/avocet
PY312 := $(firstword $(wildcard /root/.pyenv/versions/3.12.1/bin/python /usr/bin/python3.13))

.PHONY: all setup signoff sim mc layout drc lvs pex datasheet check test release clean

all: signoff

setup: $(VENV)/.done $(PEXVENV)/.done

$(VENV)/.done: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	$(VENV)/bin/pip install -q --no-deps -e .
	touch $@

$(PEXVENV)/.done: requirements-pex.txt
	$(PY312) -m venv $(PEXVENV)
	$(PEXVENV)/bin/pip install -q -r requirements-pex.txt
	touch $@

signoff: setup
	$(AVOCET) signoff $(BLOCKS) --mode $(MODE)

sim: setup
	$(AVOCET) sim $(BLOCKS) --mode ci

mc: setup
	$(AVOCET) mc $(BLOCKS)

layout drc lvs pex: setup
	$(AVOCET) $@ $(BLOCKS) --mode $(MODE)

datasheet: setup
	$(AVOCET) datasheet $(BLOCKS) --mode $(MODE)

check: setup
	$(AVOCET) check

test: setup
	$(VENV)/bin/python -m pytest -v

release: setup
	$(AVOCET) release $(VERSION)

clean:
	rm -rf build runs
