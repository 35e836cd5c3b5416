# hunker_tick

SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp
# Hold numpy's OpenBLAS and OpenMP to one thread a process, since the pytest suite runs beside signoff's jobs on every core
export OMP_NUM_THREADS ?= 1
export OPENBLAS_NUM_THREADS ?= 1
CONFIG := signoff/hunker_tick.toml
CORNER ?= tt
# Count cores without the one-thread setting above, which nproc would otherwise report
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
# Run signoff's jobs on three quarters of the cores, since the loop and model benches run two to four ngspice runs each
JOBS ?= $(shell echo $$(( $(CORES) * 3 / 4 > 1 ? $(CORES) * 3 / 4 : 1 )))

.PHONY: help setup loop bench lock-plot dco-plot dac-step dac-dnl \
	characterizer-128 characterizer-mismatch model-parameters band-scan jitter phase-noise-plot crossings synth-estimate test pytest signoff clean

# List the targets
help:
	@echo 'make loop                   whole closed loop on transistors at tt (about 30 minutes of one core)'
	@echo 'make test                   pytest suite and the whole signoff run (CI)'
	@echo 'make bench BENCH=dco CORNER=ss_hot   one bench at one corner'
	@echo 'make lock-plot              lock transient plot from the last tt loop run'
	@echo 'make dco-plot               DCO tuning curves from the last tt dco run'
	@echo 'make dac-step CORNER=tt     fine DAC step bench (phase hit at code steps)'
	@echo 'make dac-dnl CORNER=tt      fine DAC linearity deck'
	@echo 'make characterizer-128      characterizer with 128 frames a reading at ff_cold (hours)'
	@echo 'make characterizer-mismatch characterizer at tt with +2% and -2% pump mismatch'
	@echo 'make jitter                 random-jitter estimate alone at tt (estimate, about 20 minutes of one core)'
	@echo 'make phase-noise-plot       phase-noise estimate by source from the last tt jitter run'
	@echo 'make model-parameters       model bench at the three corners, then tests/cases/model_*.json'
	@echo 'make band-scan CORNER=tt    every band at mid-code and the error of a band law fitted to them, at one corner'
	@echo 'make crossings              block benches at the crossing corners, outside CI (hours of two cores)'
	@echo 'make synth-estimate         logic timing estimate at ss_100C_1v60 and ff_n40C_1v95, outside CI (about 2 minutes of one core)'

# Python environment
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Closed loop on transistors at the typical corner, the whole run that CI replaces by the two-run form
loop: setup
	signoff sim benches/loop_runs.toml loop_whole --corner tt

# One bench at one corner
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Plots from the last runs
lock-plot: setup
	$(PYTHON) scripts/plot_lock.py build/loop/lock_tt.csv doc/img/lock_tt.png

dco-plot: setup
	$(PYTHON) scripts/plot_dco.py

# Longer runs whose results are recorded in the block guides
dac-step: setup
	signoff sim benches/dev/dac_runs.toml dac_step --corner $(CORNER)

dac-dnl: setup
	signoff sim benches/dev/dac_runs.toml dac_dnl --corner $(CORNER)

characterizer-128: setup
	signoff sim benches/characterizer_runs.toml characterizer_128 --corner ff_cold --out build/characterizer-128

characterizer-mismatch: setup
	signoff sim benches/characterizer_runs.toml characterizer_pump_plus characterizer_pump_minus --corner tt -j 2 --out build/characterizer-mismatch

# Model parameters from the model bench at every corner, three runs side by side
# Block benches at the crossing corners, outside CI
crossings: setup
	signoff sim benches/crossings/crossings.toml lines dco divider --corner ss_cold,ff_hot,sf,fs,ss_hot_rc_low,ff_cold_rc_high --samples 0 -j 2 --out build/crossings/blocks
	signoff sim benches/crossings/crossings.toml characterizer --corner ss_hot_rc_low,ff_cold_rc_high,ss_cold,ff_hot -j 2 --out build/crossings/characterizer

jitter: setup
	signoff sim benches/jitter/jitter_runs.toml jitter --corner tt

phase-noise-plot: setup
	$(PYTHON) scripts/plot_phase_noise.py

# Synthesis timing estimate of the logic, outside CI
synth-estimate:
	flow/estimate.sh

model-parameters: setup
	$(PYTHON) -m model.generate

band-scan: setup
	signoff sim benches/model_runs.toml band_scan --corner $(CORNER) --out build/band-scan-$(CORNER)



# Everything CI runs
# The pytest suite runs beside signoff's first jobs, since the loop bench at tt sets CI's length.
test: setup
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signoff=$$?; \
	wait $$tests; passed=$$?; \
	echo "pytest suite (run beside signoff):"; cat build/pytest.log; \
	[ $$passed -eq 0 ] && [ $$signoff -eq 0 ]

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@mkdir -p build
	set -o pipefail; signoff run -j $(JOBS) $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass"; exit 1; }

clean:
	rm -rf build
