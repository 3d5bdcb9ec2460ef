# ruddertune: venv, trim, tests and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/ruddertune.toml
CORNER ?= typical

# signoff starts the benches' Python, so it must find the venv and the package first
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONPATH := $(abspath python)

.PHONY: venv trim sim plots bias-sweep test signoff check clean

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

# the main job: trim at one corner on its own, nominal die only
trim: venv
	$(PYTHON) -m ruddertune.trim --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=ac CORNER=slow_hot
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# datasheet plots from the trim run; the PNGs under doc/ are made here
plots: trim
	$(PYTHON) -m ruddertune.plots build/trim/$(CORNER) doc

# S11 and NF over every bias code at the trim's tank code for each corner, recorded under doc/records
SWEEP_CODES := $(shell seq -s, 0 15)
bias-sweep: venv
	mkdir -p doc/records
	echo "# Made by make bias-sweep: S11 and NF at every bias code (schematic)" > doc/records/bias_sweep.txt
	signoff sim $(CONFIG) sparam noise --corner slow_hot --at tank_code=5 --at bias_code=$(SWEEP_CODES) \
		--out build/bias_sweep/slow_hot >> doc/records/bias_sweep.txt
	signoff sim $(CONFIG) sparam noise --corner fast_cold --at tank_code=1 --at bias_code=$(SWEEP_CODES) \
		--out build/bias_sweep/fast_cold >> doc/records/bias_sweep.txt

test: venv
	$(PYTHON) -m pytest tests

signoff: venv
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
