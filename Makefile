# ruddertune: venv, trim, tests and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/ruddertune.toml
CORNER ?= typical

# signoff starts the benches' Python, so it must find the venv and the package first
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONPATH := $(abspath python)

.PHONY: venv trim test signoff check crossings clean

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

trim: venv
	signoff sim $(CONFIG) trim --corner $(CORNER)

test: venv
	$(PYTHON) -m pytest tests

signoff: venv
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
