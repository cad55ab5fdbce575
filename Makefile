# gabramp
PYTHON ?= python3
CONFIG := signoff/gabramp.toml
PDK_ROOT ?= /opt/pdk

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
PASSIVES ?= typical
SIGNOFF_CORNER ?= tt

# Make exports a variable set on its command line, and Icarus takes TEMP and TMP as its temporary folder,
# so make ramp TEMP=-20 would break every iverilog call below it.
unexport TEMP TMP
CODES ?= build/signoff/gabramp/spec/ramp/tt/ramp_codes.csv

.PHONY: all build test ramp ramp-step loop-gain crossings whole noise bench signoff plots layout lock extract flow model-check logic datasheet clean

all: build test

# sequencer, compiled and linted from source, and the drawn integrator core
build: build/rtl/seq.vvp build/seq_counts.spice build/gds/integrator_core.gds
RTL := rtl/seq_pkg.sv rtl/seq.sv
build/rtl/seq.vvp: $(RTL) rtl/seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) rtl/seq_cosim.sv
	verilator --lint-only -Wall -Wno-DECLFILENAME $(RTL) rtl/seq_cosim.sv --top-module seq_cosim

# the sequencer's counts as .params for the bench decks
build/seq_counts.spice: rtl/seq_pkg.sv scripts/seq_counts.py
	$(PYTHON) scripts/seq_counts.py $@

test:
	$(PYTHON) -m pytest -q tests

# whole circuit at any condition: make ramp CORNER=ss VDD=1.71 TEMP=-20 PASSIVES=high
ramp: extract
	$(PYTHON) scripts/ramp.py --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --passives $(PASSIVES)

ramp-step: extract
	$(PYTHON) scripts/ramp.py --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --passives $(PASSIVES) --step-mv 20

# the block runs alone: preset, VCO gain and loop gain at any condition
loop-gain: extract
	$(PYTHON) scripts/ramp.py --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --passives $(PASSIVES) --blocks-only

# one bench deck at the crossings of the ranges, outside CI: make crossings BENCH=vi_ac
crossings: extract
	$(PYTHON) scripts/crossings.py $(BENCH)

# the whole-circuit deck alone from a preset: make whole VPRE=0.79
VPRE ?= 0.85
whole: extract
	$(PYTHON) scripts/ramp.py --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --passives $(PASSIVES) --vpre $(VPRE)

# the whole circuit from f0 25 % below, through the fine edge of the ninth period; writes
# build/lock/CONDITION/lock.csv (START="-25 25" runs both signs side by side)
PERIODS ?= 20
START ?= -25
lock: extract
	$(PYTHON) scripts/lock_run.py --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --passives $(PASSIVES) \
		--periods $(PERIODS) --start-pct $(START)
	$(PYTHON) scripts/plot_lock.py build/lock/$(CORNER)_$(VDD)v_$(TEMP)c_$(PASSIVES)/lock.csv docs/lock_trajectory.png \
		"make lock, whole circuit on transistors, $(CORNER) $(VDD) V $(TEMP) C"

noise: extract
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) noise --corner ss_hot

# one bench at one sign-off corner: make bench BENCH=int_ac SIGNOFF_CORNER=ss_cold
bench: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(SIGNOFF_CORNER)

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/integrator.toml

plots:
	$(PYTHON) scripts/plot_ramp.py $(CODES) docs "drawn core extracted, other blocks schematic; ramp bench at tt"

# integrator core, drawn from the kit's generators; the GDS is built, never committed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/integrator_core.gds
build/gds/integrator_core.gds: layout/integrator_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator_core.tcl </dev/null
	test -s $@

# every bench needs the drawn core's extraction and the sequencer's counts
extract: layout build/seq_counts.spice
	signoff extract signoff/integrator.toml integrator_core

# the model against the transistors at one condition, from a start STEP_MV off VL: both ends side by side
STEP_MV ?= 20
model-check: extract
	$(PYTHON) scripts/ramp.py --process $(CORNER) --vdd $(VDD) --temp $(TEMP) --passives $(PASSIVES) --step-mv $(STEP_MV)

# sequencer through the stock OpenROAD flow, timed at the slow and fast corners with a 5 % derate
flow:
	$(PYTHON) scripts/flow.py --work build/flow

# sequencer testbench around the loop model and its reset test in Icarus, then the flow
logic:
	$(PYTHON) scripts/logic.py
	$(MAKE) flow

# docs/datasheet.md and its curves from a finished sign-off run: make datasheet SIGNOFF_RUN=/path/build/signoff/gabramp
# From a clean clone the default run is made first, as CI makes it.
SIGNOFF_RUN ?= build/signoff/gabramp
datasheet: $(SIGNOFF_RUN)/spec/values.csv
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN)
build/signoff/gabramp/spec/values.csv:
	$(MAKE) signoff

clean:
	rm -rf build
