PYTHON ?= python3
CORNER ?= tt
VDD ?= 1.8
T ?= 27
K ?= 128
export TMPDIR ?= /tmp

COSIM := build/cosim
RTL := rtl/thuslope_seq.sv rtl/thuslope_cosim.sv
LOGIC_DIR ?= build/logic
LOGIC_SOURCES := rtl/thuslope_seq.sv model/thuslope_model.sv model/thuslope_channel_model.sv benches/logic_tb.sv

.PHONY: all deps cosim synth gds core tables chan testmode crossings model budget swap dem_corners logic long plots supply_logic flow test signoff check pending clean

all: cosim

# PYTHON PACKAGES
deps:
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt

# COSIMULATION IMAGES
# Each image's parameters are in its rule, so an image is rebuilt when this file changes.
cosim: $(COSIM)/chan.vvp $(COSIM)/chan_dem.vvp $(COSIM)/testmode.vvp $(COSIM)/supply.vvp $(COSIM)/supply_20mhz.vvp \
  $(COSIM)/single.vvp

$(COSIM)/chan.vvp: benches/chan_stim.sv $(RTL) Makefile
	@mkdir -p $(COSIM)
	iverilog -g2012 -o $@ -s chan_stim $(filter-out Makefile,$^)

$(COSIM)/supply.vvp: benches/chan_stim.sv $(RTL) Makefile
	@mkdir -p $(COSIM)
	iverilog -g2012 -o $@ -s chan_stim -Pchan_stim.K_FIRST=32 -Pchan_stim.K_SECOND=128 -Pchan_stim.CONVERSIONS=2 \
	  -Pchan_stim.LOG_CLOCKS=1 -Pchan_stim.START_CLOCKS=4 $(filter-out Makefile,$^)

$(COSIM)/supply_20mhz.vvp: benches/chan_stim.sv $(RTL) Makefile
	@mkdir -p $(COSIM)
	iverilog -g2012 -o $@ -s chan_stim -Pchan_stim.K_FIRST=64 -Pchan_stim.K_SECOND=128 -Pchan_stim.CONVERSIONS=2 \
	  -Pchan_stim.LOG_CLOCKS=1 -Pchan_stim.START_CLOCKS=4 $(filter-out Makefile,$^)

$(COSIM)/chan_dem.vvp: benches/chan_stim.sv $(RTL) Makefile
	@mkdir -p $(COSIM)
	iverilog -g2012 -o $@ -s chan_stim -Pchan_stim.DEM=1 -Pchan_stim.K_FIRST=128 -Pchan_stim.K_SECOND=77 \
	  -Pchan_stim.CONVERSIONS=2 $(filter-out Makefile,$^)

$(COSIM)/single.vvp: benches/chan_stim.sv $(RTL) Makefile
	@mkdir -p $(COSIM)
	iverilog -g2012 -o $@ -s chan_stim -Pchan_stim.CONVERSIONS=1 $(filter-out Makefile,$^)

$(COSIM)/testmode.vvp: benches/chan_stim.sv $(RTL) Makefile
	@mkdir -p $(COSIM)
	iverilog -g2012 -o $@ -s chan_stim -Pchan_stim.TEST_MODE=1 -Pchan_stim.PRELOAD=128 -Pchan_stim.CONVERSIONS=1 $(filter-out Makefile,$^)

$(COSIM)/chan_long.vvp: benches/chan_stim.sv $(RTL) Makefile
	@mkdir -p $(COSIM)
	iverilog -g2012 -o $@ -s chan_stim -Pchan_stim.T1_LONG=1 -Pchan_stim.CONVERSIONS=1 $(filter-out Makefile,$^)

# SEQUENCER ON STANDARD CELLS
# the flow's synthesis, then a SPICE subcircuit of the kit's cells; the load-once registers must keep their enable
# 3 fF a net is the mean net capacitance in the routed sequencer's extraction (6_final.spef of make flow)
# One clkbuf_16 stands in for the clock tree. A 2 ns bench edge on the 64 clock pins let a counter flop take
# two counts in one clock on transistors, a hold race that the routed block's clock tree does not have.
SYNTH := build/synth
LOAD_ONCE := k_q k_over preload_q t1_q test_q dem_q code k_error overrange

synth: $(SYNTH)/thuslope_seq.spice

$(SYNTH)/thuslope_seq.spice: rtl/thuslope_seq.sv flow/config.mk flow/constraint.sdc thuslope/netlist.py Makefile
	rm -rf $(SYNTH)/orfs
	flow/run.sh $(SYNTH)/orfs synth
	$(PYTHON) -m thuslope.netlist $(SYNTH)/orfs/results/sky130hd/thuslope_seq/base/1_2_yosys.v $@ \
	  --wire-ff 3 --load-once $(LOAD_ONCE) --clock-buffer sky130_fd_sc_hd__clkbuf_16

# DRAWN CORE
# build/gds/integrator.gds and build/gds/comparator.gds, from Magic's device generators
gds:
	$(PYTHON) -m layout

# drawn blocks signed off alone, then the channel rerun on their extraction
core: gds cosim
	signoff run signoff/integrator.toml
	signoff run signoff/comparator.toml
	signoff sim signoff/thuslope.toml chan
	signoff sim signoff/thuslope.toml testmode

# SIZING TABLES
tables:
	$(PYTHON) -m thuslope.tables

# ONE CONVERSION AT ONE CORNER
chan: deps gds
	$(PYTHON) -m thuslope.run_chan --process $(CORNER) --vdd $(VDD) --temp $(T) --k $(K)

testmode: deps gds
	$(PYTHON) -m thuslope.run_chan --process $(CORNER) --vdd $(VDD) --temp $(T) --k 128 --testmode

# REAL-NUMBER MODEL
# its own tests, then the model bench at one corner: block benches, the model in Icarus, one transistor conversion
MODEL_CORNER ?= tt
MODEL_SOURCES := model/thuslope_model.sv model/thuslope_channel_model.sv rtl/thuslope_seq.sv benches/model_tb.sv

model: deps cosim gds
	@mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/model_tb.vvp -s model_tb $(MODEL_SOURCES)
	$(PYTHON) -m pytest -q tests/test_model.py tests/test_model_bench.py
	signoff sim signoff/thuslope.toml model --corner $(MODEL_CORNER)

# CROSSINGS OF THE RANGES
# outside CI; writes doc/crossings.md, failures too
crossings: cosim gds
	$(PYTHON) -m thuslope.crossings

# MISMATCH BUDGET
# outside CI: the sources bench at tt with its 20 samples, then each group of devices' share of the temperature
# error (thuslope.budget), written to doc/mismatch_budget.md with the run that made it
BUDGET_RUN := build/signoff/thuslope.sim.ratio/spec/ratio

budget: deps
	signoff sim signoff/thuslope.toml ratio --corner tt
	$(PYTHON) -m thuslope.budget $(BUDGET_RUN) --corner tt --corner tt_vdd_1.62 > build/mismatch_budget.md
	@cat build/mismatch_budget.md

# ROTATION SWAP
# the swap bench alone at the three corners and over its samples: the sources stepped from state 0 to 1 and back,
# with the time until the remaining error of a code at T1 = 1024 is under 0.02 LSB (thuslope.swap)
swap: deps
	signoff sim signoff/thuslope.toml swap --out build/swap/run

# DEM CODES AT THE EXTREME CORNERS
# outside CI: the chan_dem bench at slow_cold and fast_hot, judged against +-2 LSB; results go to doc/dem_corners.md
dem_corners: deps cosim gds
	signoff sim signoff/thuslope.toml chan_dem --corner slow_cold,fast_hot --out build/dem_corners

# LOGIC BENCH
# the sequencer with the real-number model; the log is kept beside the image
logic:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/logic_tb.vvp -s logic_tb $(LOGIC_SOURCES)
	@vvp -n $(LOGIC_DIR)/logic_tb.vvp > $(LOGIC_DIR)/logic.log; status=$$?; cat $(LOGIC_DIR)/logic.log; exit $$status

# ONE CONVERSION AT T1 = 1024 AND 20 MHZ
# outside CI; writes doc/long_conversion.md, failures too
long: deps gds $(COSIM)/chan_long.vvp
	$(PYTHON) -m thuslope.long_conversion

# DATASHEET PLOTS
# PNGs in doc/ from the runs of a spec folder, by default the last signoff run of signoff/thuslope.toml
SPEC ?= build/signoff/thuslope/spec
plots: deps
	$(PYTHON) -m thuslope.plots --spec $(SPEC) $(if $(MODEL_SWEEP),--model-sweep $(MODEL_SWEEP))

# SUPPLY WITH EVERY CLOCK OF THE CELLS
# outside CI: the supply benches at tt with every clock of the window simulated on the cells, where CI samples three
# runs of 10 to 12 clocks and takes the others from the mean of their phase
LOGIC_CONFIG := build/supply_logic/supply_logic.toml

supply_logic: synth cosim gds
	@mkdir -p build/supply_logic
	@printf '%s\n' 'include = "signoff/thuslope.toml"' '' \
	  '[[bench]]' 'name = "supply_every_clock"' \
	  'command = "python3 -m thuslope.supply_bench supply supply_20mhz --every-clock"' \
	  'cell = ["bias_gen", "ctat_src", "ref_src", "steer", "integrator", "comparator"]' 'minutes = 120' > $(LOGIC_CONFIG)
	signoff sim $(LOGIC_CONFIG) supply_every_clock --corner tt --out build/supply_logic/run

# OPENROAD FLOW
# the sequencer from RTL to GDS in build/flow, outside make check
flow:
	flow/run.sh build/flow

# TESTS AND SIGN-OFF
test: deps cosim
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any failure fails the target; the drawn blocks run beside the channel, whose supply
# bench is the longest run, and each log is printed whole, in this order, when its run ends
SIGNOFF_CONFIGS := integrator comparator thuslope
signoff: cosim gds synth
	@mkdir -p build/signoff; status=0; \
	for config in $(SIGNOFF_CONFIGS); do signoff run signoff/$$config.toml > build/signoff/$$config.log 2>&1 & \
	  eval "pid_$$config=$$!"; done; \
	for config in $(SIGNOFF_CONFIGS); do eval "wait \$$pid_$$config" || status=1; cat build/signoff/$$config.log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the tests run beside the sign-off, on one core of the machine that it fills, and their log follows its logs
check: deps cosim
	@$(MAKE) --no-print-directory pending
	@mkdir -p build; $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests || status=1; echo "$(PYTHON) -m pytest -q tests"; cat build/pytest.log; exit $$status

clean:
	rm -rf build
