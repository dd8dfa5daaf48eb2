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
	signoff sim $(CONFIG) startup --corner tt,slow_cold,fast_hot --samples 30 --at ramp_us=1 \
	    --out build/signoff/bandgap-record | grep mismatch

# Each block's shortest bench once at the crossed corners of flow/crossings.toml, two runs at a
# time, outside CI. The table goes to doc/crossings.md with the date of the run.
CROSSINGS_JOBS ?= 2

.PHONY: crossings
crossings: sequencer layout
	$(PYTHON) scripts/crossings.py --jobs $(CROSSINGS_JOBS)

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
