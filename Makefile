# ======================================================================================================
# Makefile    build, tests and sign-off of cunagate
# ======================================================================================================

PYTHON_BASE ?= /usr/bin/python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/cunagate.toml
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all setup sequencer sequencer-bench layout layout-picture test proof signoff bandgap-record clean

all: sequencer layout

# ------------------------------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------------------------------
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	scripts/setup.sh
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------------------------------
# Sequencer netlist
# ------------------------------------------------------------------------------------------------------
sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv flow/synth.tcl scripts/netlist_spice.py $(VENV)/.installed
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys.log -c flow/synth.tcl
	$(PYTHON) scripts/netlist_spice.py build/sequencer/sequencer.json \
	    $(STDCELL)/spice/sg13g2_stdcell.spice $@ --top sequencer --ports CLK,EN,PGOOD,READY

# ------------------------------------------------------------------------------------------------------
# LDO core layout
# ------------------------------------------------------------------------------------------------------
# The GDS is built, never committed. Each build also runs the project's own check of LU.b and of
# the spacing beside wide lines.
layout: build/gds/ldo_core.gds
	$(PYTHON) scripts/layout_rules.py build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py $(VENV)/.installed
	$(PYTHON) layout/ldo_core.py $@

layout-picture: build/gds/ldo_core.gds
	$(PYTHON) layout/ldo_core.py $< --png doc/ldo_core.png

# ------------------------------------------------------------------------------------------------------
# Sequencer benches in Icarus
# ------------------------------------------------------------------------------------------------------
sequencer-bench: build/sequencer/tb.vvp build/sequencer/reset_tb.vvp
	vvp -n build/sequencer/tb.vvp
	vvp -n build/sequencer/reset_tb.vvp

build/sequencer/tb.vvp: tests/sequencer_tb.sv rtl/sequencer.sv
	mkdir -p build/sequencer
	iverilog -g2012 -o $@ $^

build/sequencer/reset_tb.vvp: tests/sequencer_reset_tb.sv rtl/sequencer.sv
	mkdir -p build/sequencer
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------------------------------
# The sequencer through the kit's OpenROAD flow on three cores, into build/flow. It prints the worst
# slack at the slow and fast corners and the violations of the routed block.
.PHONY: flow
flow:
	flow/sequencer.sh

# ------------------------------------------------------------------------------------------------------
# Tests, proof and sign-off
# ------------------------------------------------------------------------------------------------------
test: sequencer sequencer-bench layout
	$(PYTHON) -m pytest -q tests

proof: sequencer layout
	signoff sim $(CONFIG) proof --corner tt --samples 0

signoff: sequencer layout
	signoff run $(CONFIG)

# Bandgap alone, 30 samples at each corner, for the datasheet. Outside CI; the spread it prints is
# recorded in doc/bandgap_mismatch.md with the date of the run.
bandgap-record: sequencer layout
	signoff sim $(CONFIG) reference --corner tt,slow_cold,fast_hot --samples 30 -j 8 \
	    --out build/signoff/bandgap-record | grep mismatch

# VREF's spread over 30 samples at tt with the kit's mismatch on one device group at a time, then
# with the resistors' alone at the unit segment and at four times its area. One line a case in
# build/split/split.txt.
SPLIT_CASES := all load pair resistors diodes mirrors output convert rest
SPLIT_JOBS  ?= 8

.PHONY: bandgap-split
bandgap-split: sequencer layout
	rm -rf build/split && mkdir -p build/split
	for group in $(SPLIT_CASES); do \
	    $(PYTHON) scripts/mismatch_split.py build/split/$$group $$group && \
	    (cd build/split/$$group && signoff sim signoff/cunagate.toml reference --corner tt \
	        --samples 30 -j $(SPLIT_JOBS) --out ../$$group.runs | sed "s/^/$$group: /") \
	        | grep mismatch >> build/split/split.txt || exit 1; \
	done
	for scale in 1 2; do \
	    $(PYTHON) scripts/mismatch_split.py build/split/r$$scale resistors output --resistor-scale $$scale && \
	    (cd build/split/r$$scale && signoff sim signoff/cunagate.toml reference --corner tt \
	        --samples 30 -j $(SPLIT_JOBS) --out ../r$$scale.runs | sed "s/^/resistors at $$scale x $$scale: /") \
	        | grep mismatch >> build/split/split.txt || exit 1; \
	done
	cat build/split/split.txt

# Each block's shortest bench once at the crossed corners of flow/crossings.toml, outside CI, by
# `make -j 2 crossings`. Each run keeps what signoff printed in build/crossings/BENCH-CROSSING.txt.
# signoff sim exits 1 on a missed row as well as on a failed run, and every run must still be kept,
# so its status is ignored here. The wake runs are the longest and go first.
CROSSINGS_CONFIG  := flow/crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_HIGH    := slow_cold_high slow_cold_bcs sf_hot_high fs_hot_high
CROSSINGS_LOW     := fast_hot_low fast_hot_wcs sf_cold_low fs_cold_low
CROSSINGS_BENCHES := wake startup reference threshold power_switch regulation power_good
CROSSINGS_RUNS    := $(foreach bench,$(CROSSINGS_BENCHES),\
                         $(foreach crossing,$(CROSSINGS_HIGH) $(CROSSINGS_LOW),\
                             $(CROSSINGS_DIR)/$(bench)-$(crossing).txt))

# storage and load of each run
crossing_bench   = $(word 1,$(subst -, ,$*))
crossing_name    = $(word 2,$(subst -, ,$*))
crossing_high    = $(filter $(crossing_name),$(CROSSINGS_HIGH))
crossing_storage = $(if $(crossing_high),2.5,1.85)

# The always-on blocks run at 3.0 V, the top of their survival range, at the high-storage crossings.
# The regulation bench needs its storage given, because a row of its own sets 1.85 V.
crossings_at_startup      = $(if $(crossing_high),--at vdd=3.0) --at ramp_us=1,1000
crossings_at_power_switch = $(if $(crossing_high),--at vdd=3.0)
crossings_at_regulation   = --at vdd=$(crossing_storage) --at iload=100e-6

.PHONY: crossings crossings-threshold
crossings: $(CROSSINGS_RUNS)

$(CROSSINGS_DIR)/%.txt: sequencer layout
	mkdir -p $(CROSSINGS_DIR)
	-signoff sim $(CROSSINGS_CONFIG) $(crossing_bench) --corner $(crossing_name) --samples 0 -j 1 \
	    $(crossings_at_$(crossing_bench)) --out $(CROSSINGS_DIR)/$* > $@ 2>&1

# The threshold bench with 30 samples at one crossing, for the worst one found by `make crossings`.
crossings-threshold: sequencer layout
	test -n "$(CROSSING)" || { echo "usage: make crossings-threshold CROSSING=name" >&2; exit 2; }
	mkdir -p $(CROSSINGS_DIR)
	-signoff sim $(CROSSINGS_CONFIG) threshold --corner $(CROSSING) --samples 30 -j 2 \
	    --out $(CROSSINGS_DIR)/threshold-$(CROSSING)-samples > $(CROSSINGS_DIR)/threshold-$(CROSSING)-samples.txt 2>&1

# ------------------------------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------------------------------
# The datasheet's PNGs in doc/, from runs of their own in build/plots/ (about 30 minutes on two cores),
# and the layout picture. signoff sim exits 1 on a missed row as well as on a failed run, and a missed
# row must still be drawn, so its status is ignored here. plots.py fails instead on every run that
# left no complete table. `make plots-draw` draws again from the runs already in build/plots/.
PLOTS      := build/plots
PLOTS_JOBS ?= 2
PLOTS_SIM  := signoff sim $(CONFIG) -j $(PLOTS_JOBS)

.PHONY: plots plots-draw
plots: sequencer layout layout-picture
	rm -rf $(PLOTS)
	-$(PLOTS_SIM) proof --corner tt --samples 0 --out $(PLOTS)/proof
	-$(PLOTS_SIM) regulation --corner tt,slow_cold,fast_hot --samples 0 \
	    --at vdd=1.85,2.1,2.5 --at iload=10e-6,30e-6,100e-6,150e-6 --out $(PLOTS)/regulation
	-$(PLOTS_SIM) rejection --corner tt,slow_cold,fast_hot --samples 0 --out $(PLOTS)/rejection
	-$(PLOTS_SIM) threshold --corner tt,slow_cold,fast_hot --samples 30 --out $(PLOTS)/threshold
	-$(PLOTS_SIM) model --corner tt,slow_cold,fast_hot --samples 0 --out $(PLOTS)/model
	$(MAKE) --no-print-directory plots-draw

plots-draw:
	$(PYTHON) scripts/plots.py --proof $(PLOTS)/proof --regulation $(PLOTS)/regulation \
	    --rejection $(PLOTS)/rejection --threshold $(PLOTS)/threshold --model $(PLOTS)/model --out doc

# ------------------------------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------------------------------
# Long records of the model at typical, outside CI. The model bench runs first, and its fitted
# parameters feed model/records.py, which writes doc/records.md with the date of the run.
RECORDS := build/records/model

.PHONY: records
records: sequencer layout
	rm -rf $(RECORDS)
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(RECORDS)
	$(PYTHON) -m model.records $(RECORDS)/spec/model/tt/model_parameters.json doc/records.md

clean:
	rm -rf build
