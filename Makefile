# ruddertune: venv, trim, tests and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/ruddertune.toml
CORNER ?= typical

# signoff starts the benches' Python, so it must find the venv and the package first
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONPATH := $(abspath python)

.PHONY: venv model layout layout-png extract rules trim sim plots bias-sweep crossings noise-rf linearity swing test signoff check clean

# The .pth puts python/ on the venv's path, so signoff's posts and commands find
# the package without make's PYTHONPATH.
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(PYTHON) -c 'import os, site; print(os.path.relpath("python", site.getsitepackages()[0]))' \
		> "$$($(PYTHON) -c 'import site; print(site.getsitepackages()[0])')/ruddertune.pth"
	touch $@

venv: $(VENV)/done

# Verilog-A model for the trim; generic CPU, so the object runs on any machine
MODEL := build/model/ruddertune.osdi
$(MODEL): model/ruddertune.va
	mkdir -p $(dir $@)
	openvaf --target_cpu generic $< -o $@

model: $(MODEL)

# The core is drawn with the kit's PCells, which need KLayout's own Python.
layout:
	test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/core.py

# the datasheet's picture of the core
layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/layout/lna_core.gds doc/lna_core_layout.png --width 900

# the extracted core that make trim simulates, as signoff does
extract: layout
	signoff extract signoff/lna_core.toml lna_core

# LU.b and wide-line spacing on the drawn core, figures of record
rules: venv layout
	$(PYTHON) layout/rules.py build/layout/lna_core.gds

# the main job: trim at one corner on its own, nominal die only
trim: venv model extract
	$(PYTHON) -m ruddertune.trim --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=ac CORNER=slow_hot
sim: venv model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# datasheet plots, each from a run under build/plots on the extracted core, and the two-tone plot from
# the runs of make linearity, which must have run first; the PNGs under doc/ are made here
PLOT_CORNERS := typical,slow_hot,slow_cold,fast_cold
plots: venv model layout-png
	rm -rf build/plots
	signoff sim $(CONFIG) ac --corner typical --at tank_code=$(shell seq -s, 0 7) --samples 0 --out build/plots/tank_codes
	signoff sim $(CONFIG) ac noise --corner typical --at bias_code=$(shell seq -s, 0 15) --samples 0 --out build/plots/bias_codes
	# sim exits non-zero when a row misses anywhere it ran; the plots need only the runs, which the next step reads
	signoff sim $(CONFIG) ac trim --corner $(PLOT_CORNERS) --samples 0 -j 4 --out build/plots/corners \
		|| echo "signoff sim exited with $$?: see build/plots/corners/spec/table.md"
	$(PYTHON) -m ruddertune.plots build/plots build/linearity doc

# S11 and NF over every bias code at the trim's tank code for each corner, on the extracted core, recorded under doc/records
SWEEP_CODES := $(shell seq -s, 0 15)
bias-sweep: venv model layout
	mkdir -p doc/records
	echo "# Made by make bias-sweep: S11 and NF at every bias code (lna_core extracted)" > doc/records/bias_sweep.txt
	signoff sim $(CONFIG) sparam noise --corner slow_hot --at tank_code=5 --at bias_code=$(SWEEP_CODES) \
		--out build/bias_sweep/slow_hot >> doc/records/bias_sweep.txt
	signoff sim $(CONFIG) sparam noise --corner fast_cold --at tank_code=1 --at bias_code=$(SWEEP_CODES) \
		--out build/bias_sweep/fast_cold >> doc/records/bias_sweep.txt

# short benches once at the crossings of benches/crossings.toml on the extracted core, failures recorded too;
# the offstate bench also at the leakage crossing and at slow MOS, cold and 1.32 V, where
# the undriven OUT is read, which no other bench needs
CROSSING_JOBS ?= 4
CROSSINGS := cross_slow_cold,cross_fast_hot,cross_slow_bcs,cross_fast_wcs
CROSSING_BENCHES := bias bank ac supply margin offstate trim
OFF_CROSSINGS := cross_leak,cross_slow_top
crossings: venv model layout
	mkdir -p doc/records
	echo "# Made by make crossings (lna_core extracted): signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS), then offstate --corner $(OFF_CROSSINGS)" \
		> doc/records/crossings.txt
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --corner $(CROSSINGS) \
		--out build/crossings >> doc/records/crossings.txt 2>&1 || echo "signoff sim exited with $$?" >> doc/records/crossings.txt
	cat build/crossings/spec/table.md >> doc/records/crossings.txt
	signoff sim benches/crossings.toml offstate -j 2 --corner $(OFF_CROSSINGS) \
		--out build/crossings_off >> doc/records/crossings.txt 2>&1 || echo "signoff sim exited with $$?" >> doc/records/crossings.txt

# NF with the kit's RF MOS model (rfmode = 1) on M1 and M2, beside the ordinary model,
# on a copy of the schematics under build/rfmode
RF_CORNERS := typical,slow_hot,slow_cold,fast_cold
noise-rf: venv model
	rm -rf build/rfmode && mkdir -p build/rfmode/build doc/records
	cp -r circuits benches signoff build/rfmode/
	ln -s ../../venv build/rfmode/build/venv
	ln -s ../../model build/rfmode/build/model
	sed -i -e '/^xm1 /s/$$/ rfmode=1/' -e '/^xm2 /s/$$/ rfmode=1/' build/rfmode/circuits/lna_amp.spice
	echo "# Made by make noise-rf: NF at the nominal codes on the schematics, ordinary MOS model, then rfmode = 1 on M1 and M2" \
		> doc/records/noise_rfmode.txt
	signoff sim $(CONFIG) noise --schematic -j 2 --corner $(RF_CORNERS) --out build/noise_ordinary >> doc/records/noise_rfmode.txt
	grep '^xm[12] ' build/rfmode/circuits/lna_amp.spice >> doc/records/noise_rfmode.txt
	cd build/rfmode && signoff sim $(CONFIG) noise --schematic -j 2 --corner $(RF_CORNERS) --out ../noise_rfmode \
		> ../noise_rfmode.txt
	# signoff names the copy's run folder by its absolute path; the record keeps it relative
	sed 's|$(CURDIR)/||' build/noise_rfmode.txt >> doc/records/noise_rfmode.txt
	echo "# M1 alone at the typical corner, benches/m1_gate.sp: real part of the gate impedance at 2.45 GHz" \
		>> doc/records/noise_rfmode.txt
	$(PYTHON) -c 'from pathlib import Path; from ruddertune import corner; corner.prepare("typical", Path("build/m1_gate"))'
	cp benches/m1_gate.sp build/m1_gate/
	cd build/m1_gate && ngspice -b m1_gate.sp 2>&1 | grep 'rg_ohm' >> ../../doc/records/noise_rfmode.txt

# The transistors' two-tone IIP3 at each corner's trim codes, beside the model's IIP3 and P1dB, failures
# recorded too. The trims share one call, and each corner's two-tone run then needs that corner's codes.
LINEARITY_CORNERS := typical slow_hot slow_cold fast_cold
LINEARITY_JOBS ?= 4
comma := ,
space := $(subst ,, )
linearity: venv model layout
	rm -rf build/linearity
	mkdir -p build/linearity doc/records
	echo "# Made by make linearity (lna_core extracted): signoff sim $(CONFIG) trim, then signoff sim benches/linearity.toml two_tone --at each corner's codes, at $(LINEARITY_CORNERS)" \
		> doc/records/linearity.txt
	signoff sim $(CONFIG) trim --corner $(subst $(space),$(comma),$(LINEARITY_CORNERS)) --samples 0 -j $(LINEARITY_JOBS) \
		--out build/linearity/trim > build/linearity/trim.txt 2>&1 || echo "signoff sim trim exited with $$?" >> build/linearity/trim.txt
	-$(MAKE) --no-print-directory -k -j $(LINEARITY_JOBS) $(LINEARITY_CORNERS:%=build/linearity/two_tone_%.txt)
	$(PYTHON) -m ruddertune.linearity --record build/linearity $(LINEARITY_CORNERS) >> doc/records/linearity.txt

build/linearity/two_tone_%.txt:
	codes=$$($(PYTHON) -m ruddertune.linearity --codes build/linearity/trim/spec/trim/$*/command.log 2>&1) || \
		{ echo "$$codes" > $@; exit 1; }; \
	signoff sim benches/linearity.toml two_tone --corner $* $$codes --out build/linearity/$* > $@ 2>&1 || \
		{ status=$$?; echo "signoff sim two_tone exited with $$status" >> $@; exit $$status; }

# M2's margin at the tank's trough at the transistors' P1dB, at each corner's trim codes, failures recorded
# too. The codes come from the trim that make linearity left; a corner whose trim log is missing is trimmed
# here the same way, into build/swing/trim.
SWING_CORNERS := typical slow_hot slow_cold fast_cold
SWING_JOBS ?= 3
SWING_TRIM := build/linearity/trim/spec/trim
swing: venv model layout
	rm -rf build/swing
	mkdir -p build/swing doc/records
	missing=$$(for corner in $(SWING_CORNERS); do test -f $(SWING_TRIM)/$$corner/command.log || echo $$corner; done); \
	if [ -n "$$missing" ]; then \
		signoff sim $(CONFIG) trim --corner $$(echo $$missing | tr ' ' ',') --samples 0 -j $(SWING_JOBS) \
			--out build/swing/trim > build/swing/trim.txt 2>&1 || echo "signoff sim trim exited with $$?" >> build/swing/trim.txt; \
	fi
	-$(MAKE) --no-print-directory -k -j $(SWING_JOBS) $(SWING_CORNERS:%=build/swing/swing_%.txt)
	echo "# Made by make swing (lna_core extracted): each corner's codes from the trim's log, then signoff sim benches/swing.toml swing --at those codes, at $(SWING_CORNERS)" \
		> doc/records/swing.txt
	$(PYTHON) -m ruddertune.swing --record build/swing $(SWING_CORNERS) >> doc/records/swing.txt

# the first line names the trim log, which the record reads back
build/swing/swing_%.txt:
	log=$(SWING_TRIM)/$*/command.log; test -f $$log || log=build/swing/trim/spec/trim/$*/command.log; \
	echo "trim log: $$log" > $@; \
	codes=$$($(PYTHON) -m ruddertune.linearity --codes $$log 2>&1) || { echo "$$codes" >> $@; exit 1; }; \
	signoff sim benches/swing.toml swing --corner $* $$codes --out build/swing/$* >> $@ 2>&1 || \
		{ status=$$?; echo "signoff sim swing exited with $$status" >> $@; exit $$status; }

test: venv model extract
	$(PYTHON) -m pytest tests

# every configuration, whole; one that fails does not stop the others
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: venv model layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test rules signoff

clean:
	rm -rf build
