PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIGNOFF := signoff
CONFIG := signoff/addax.toml
RUNS := build/runs

.PHONY: all venv lock ring loop-behavioural handover crossings test pytest signoff pending plots clean

all: venv

# PYTHON ENVIRONMENT
$(VENV)/done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/done

# MAIN JOB
lock: venv
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(RUNS)/lock_tt

ring: venv
	$(SIGNOFF) sim $(CONFIG) ring --corner tt --out $(RUNS)/ring_tt

loop-behavioural: venv
	$(SIGNOFF) sim $(CONFIG) loop_behavioural --corner tt --out $(RUNS)/loop_behavioural_tt

# settling run from the farther acquisition-window edge to the end (about 40 minutes, outside CI)
handover: venv
	$(SIGNOFF) sim $(CONFIG) handover --corner tt --out $(RUNS)/handover_tt

# CROSSINGS (outside CI, about 100 minutes on one core)
crossings: venv
	$(PY) benches/crossings.py

# generated PNGs: from the tt runs of the last signoff run
plots: venv
	$(PY) doc/plots/make_plots.py build/signoff/addax/spec/ring/tt/ring_bands.csv build/signoff/addax/spec/loop/tt/offsets.csv
	$(PY) doc/plots/phase_noise.py build/signoff/addax/spec/model/tt/model_results.json "model bench, tt"

# CI
test: venv
	$(PY) -m pytest -q tests
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(PY) benches/wall_times.py build/signoff/addax; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending, what is not met or not built yet:"
	@cat signoff/pending

clean:
	rm -rf build
