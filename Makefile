# Colfold build and tests

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/colfold_sequencer.sv
COSIM := build/cosim/colfold_cosim.so
GMID := build/gmid/pfet_01v8_lvt_L1.csv
PACKAGES := build/requirements.stamp

.PHONY: all packages gmid cosim model layout layout-plot stimulus sine crossings common-mode calibration test signoff pytest lint logic logic-reset flow offset power-up datasheet-plots clean

all: packages gmid cosim model layout

# Python packages that the project imports
packages: $(PACKAGES)
$(PACKAGES): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID tables from kit sweeps
gmid: $(GMID)
$(GMID): colfold/gmid.py colfold/kit.py $(PACKAGES)
	$(PYTHON) -m colfold.gmid

# Verilator libraries for d_cosim, one with the count and one with the calibration count
COSIM_CALIBRATION := build/cosim/colfold_cosim_calibration.so
cosim: $(COSIM) $(COSIM_CALIBRATION)
$(COSIM): rtl/colfold_cosim.v $(RTL)
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/colfold_cosim.v ../../rtl/colfold_sequencer.sv > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM)
$(COSIM_CALIBRATION): rtl/colfold_cosim_calibration.v $(RTL)
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/colfold_cosim_calibration.v ../../rtl/colfold_sequencer.sv > vlnggen_calibration.log 2>&1 || (cat vlnggen_calibration.log; exit 1)
	test -f $(COSIM_CALIBRATION)

# Real-number model with the sequencer, in Verilator
# The model benches spend most of their CPU time in this binary, and -O2 in
# place of Verilator's -Os runs it about 1.5 times faster with the same folds.
MODEL := build/model/colfold_model_harness
model: $(MODEL)
$(MODEL): model/colfold_harness.sv model/colfold_model.sv $(RTL)
	mkdir -p build/model
	verilator --binary --timing --top-module colfold_harness --Mdir build/model/obj -o ../colfold_model_harness \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
		model/colfold_harness.sv model/colfold_model.sv $(RTL) > build/model/verilator.log 2>&1 || (cat build/model/verilator.log; exit 1)
	test -x $(MODEL)

# GDS of the drawn core, from Magic's device generators
layout: $(PACKAGES)
	$(PYTHON) layout/core.py

# Picture of the drawn core for the docs
layout-plot: layout
	klayout -zz -r layout/plot.py

# Regenerate the committed sine stimulus
stimulus:
	$(PYTHON) -m colfold.stimulus

# Run the sine at tt on the drawn core, print its figures and plot it
sine: all
	signoff sim signoff/colfold.toml sine --corner tt
	$(PYTHON) -m colfold.plot build/signoff/colfold.sim.sine/spec/sine/tt/channel.txt build/sine_tt.png --title "Colfold sine, 20 kHz, 7.0 Vpp, gain 2, tt"

# Shortest bench of each block at the corner crossings, outside CI
CROSSINGS := ss_hot,ff_hot_low,ff_cold_high,sf_cold_low,sf_hot_high,fs_cold_low,fs_hot_high,ss_passives_low,ff_passives_high
crossings: all
	signoff sim crossings/colfold_crossings.toml stability startup gain comparator ramp_g2_up --corner $(CROSSINGS) --samples 0 --out build/crossings

# Summing-node common mode over 2000 folds at ss_cold and ff_hot, outside CI
common-mode: all
	signoff sim crossings/colfold_crossings.toml long_fold --corner ss_cold,ff_hot --samples 0 --out build/common_mode

# Whole calibration on transistors at ff_hot, one mismatch sample, outside CI
calibration: all
	signoff sim crossings/colfold_crossings.toml calibration_full --corner ff_hot --samples 0 --out build/calibration

# OTA offset before and after autozero, 30 samples, outside CI
offset: all
	signoff sim crossings/colfold_crossings.toml offset_raw --corner tt,ss_cold,ff_hot --samples 30 --out build/offset
	$(PYTHON) -m colfold.offset build/offset/spec/offset_raw

# Offset after autozero from a fast power-up for each hold of az_in, 30 samples, outside CI
power-up: all
	signoff sim crossings/colfold_crossings.toml power_up --corner tt,ss_cold,ff_hot --samples 30 --out build/power_up
	$(PYTHON) -m colfold.power_up build/power_up/spec/power_up

# Rebuilt spectrum and SNDR against amplitude on the model at tt
datasheet-plots: all
	signoff sim signoff/colfold.toml model_sndr --corner tt --out build/datasheet
	$(PYTHON) -m colfold.datasheet build/datasheet/spec/model_sndr/tt --out doc

lint:
	verilator --lint-only -Wall -sv $(RTL)

# Sequencer logic bench around the model, in Verilator
logic:
	signoff sim signoff/colfold.toml logic --corner tt --out build/logic

# Sequencer reset test, in Icarus
logic-reset:
	signoff sim signoff/colfold.toml logic_reset --corner tt --out build/logic_reset

# Sequencer through the stock OpenROAD flow on sky130hd
flow:
	signoff sim signoff/colfold.toml flow --corner tt --out build/flow

# Sign off every configuration, print what is pending, run the own tests
test: all lint
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== pytest"; $(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

pytest: packages
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
