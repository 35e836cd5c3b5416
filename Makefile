# hunker_tick

SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp
CONFIG := signoff/hunker_tick.toml

.PHONY: setup loop loop-behavioural test pytest signoff plots clean

# Python environment
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Closed loop on transistors at the typical corner
loop: setup
	signoff sim $(CONFIG) loop --corner tt

# Development loop with behavioural blocks
loop-behavioural: setup
	$(PYTHON) benches/dev/loop_behavioural.py

# Everything CI runs
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass"; exit 1; }

clean:
	rm -rf build
