# ---------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the Figtide slice
# ---------------------------------------------------------------------------

# Debian's Python, where apt puts pytest and matplotlib, whatever python3 the path gives
PYTHON      ?= /usr/bin/python3
CONFIG      := signoff/figtide.toml
LOGIC_BUILD := build/logic
CALIB_RTL   := rtl/calib_ctrl.sv
MODEL       := model/figtide_model.sv
MODEL_TT    := model/params/tt.txt
CORNER      ?= tt

.PHONY: all generated logic test test-python test-logic test-model slice signoff check clean
.PHONY: reset-test logic-bench flow flow-bench
.PHONY: trim-sweep trim-sweep-all crossings calibrate-then-move slice-mismatch slice-bridge extract access-curves
.PHONY: line-charge
.PHONY: plots plot-trim-sweep plot-access-curves

all: generated logic layout

include layout/layout.mk

# ---------------------------------------------------------------------------
# generated netlists and decks, committed beside their scripts
# ---------------------------------------------------------------------------

generated: circuit/bitcell_array.spice bench/slice.spice bench/write.spice bench/standby.spice bench/snm.spice

# Always typed out again, so a build never runs on a stale copy.
circuit/bitcell_array.spice: scripts/gen_bitcell_array.py FORCE
	$(PYTHON) $<

bench/slice.spice bench/write.spice bench/standby.spice bench/snm.spice: scripts/gen_slice_bench.py FORCE
	$(PYTHON) $< $(basename $(notdir $@)) $@

FORCE:

# ---------------------------------------------------------------------------
# calibration controller
# ---------------------------------------------------------------------------

logic: $(LOGIC_BUILD)/calib_ctrl_tb.vvp $(LOGIC_BUILD)/calib_cosim.vvp $(LOGIC_BUILD)/figtide_tb.vvp

$(LOGIC_BUILD)/calib_ctrl_tb.vvp: $(CALIB_RTL) tb/array_behaviour.sv tb/calib_ctrl_tb.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s calib_ctrl_tb -o $@ $^

$(LOGIC_BUILD)/calib_cosim.vvp: bench/calib_cosim.sv $(CALIB_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s calib_cosim -o $@ $^

# reset test on the RTL and on the Yosys netlist, printing its two figures
reset-test:
	$(PYTHON) bench/logic.py reset --work $(LOGIC_BUILD)/reset

# the controller through the stock sky130hd flow, into build/flow
flow:
	flow/run.sh

# ---------------------------------------------------------------------------
# macro model
# ---------------------------------------------------------------------------

$(LOGIC_BUILD)/figtide_tb.vvp: $(CALIB_RTL) $(MODEL) tb/figtide_tb.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s figtide_tb -o $@ $^

# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

test: test-python test-logic test-model

test-python:
	$(PYTHON) -m pytest -q tests

test-logic: $(LOGIC_BUILD)/calib_ctrl_tb.vvp
	vvp -n $<

# The model's bench ends with its failure count, which must be the last figure and zero.
test-model: $(LOGIC_BUILD)/figtide_tb.vvp
	vvp -n $< +params=$(MODEL_TT) > $(LOGIC_BUILD)/figtide_tb.log || { cat $(LOGIC_BUILD)/figtide_tb.log; exit 1; }
	@cat $(LOGIC_BUILD)/figtide_tb.log
	@grep -E '^[a-z_]+ = ' $(LOGIC_BUILD)/figtide_tb.log | tail -n 1 | grep -qx 'failures = 0' \
	  || { echo "figtide_tb: the last figure is not failures = 0"; exit 1; }

# ---------------------------------------------------------------------------
# benches and sign-off
# ---------------------------------------------------------------------------

slice: all
	signoff sim $(CONFIG) slice --corner $(CORNER)

# the logic bench needs the model and its testbench in model/ and tb/
logic-bench:
	signoff sim $(CONFIG) logic --corner tt

flow-bench:
	signoff sim $(CONFIG) flow --corner tt

# Runs at once: JOBS where given, else as many slice runs as the free memory
# holds beside the rest (scripts/run_jobs.py prints the memory it saw).
JOBS ?=

# every configuration in signoff/, each run whole; a failed one fails the target at the end
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@jobs=$(JOBS); [ -n "$$jobs" ] || jobs=$$($(PYTHON) scripts/run_jobs.py) || exit 1; \
	echo "signoff: $$jobs runs at once"; \
	failed=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config -j $$jobs"; signoff run $$config -j $$jobs || failed=1; \
	done; exit $$failed

check: all test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# ---------------------------------------------------------------------------
# runs outside CI, each with its results and a summary table in build/
# ---------------------------------------------------------------------------

# The runs outside CI simulate the drawn array's extraction, as sign-off does.
extract: layout
	signoff extract signoff/array.toml bitcell_array

# split at every trim code, at one corner of the limits or at all of them
trim-sweep: all extract
	$(PYTHON) scripts/trim_sweep.py --corner $(CORNER)

trim-sweep-all: all extract
	$(PYTHON) scripts/trim_sweep.py --corner all

# the slice and the short benches at the crossings ss 1.62 V 85 C and ff 1.62 V 85 C, failing on a missed row
crossings: all
	$(PYTHON) scripts/crossings.py

# calibration at one supply and temperature extreme, reads at the other
calibrate-then-move: all extract
	$(PYTHON) scripts/calibrate_then_move.py

# whole slice at tt over five seeded mismatch samples
slice-mismatch: all extract
	$(PYTHON) scripts/slice_mismatch.py

# whole slice at tt with the usual and with 1 ns controller bridges, which must pick the same code
slice-bridge: all extract
	$(PYTHON) scripts/slice_bridge.py

# model access at tt over supply and Q load, with slice reads at three points
access-curves: all extract
	$(PYTHON) scripts/access_curves.py

# charge per cycle of each line over the pattern at tt and code 5, closed against the block supplies
line-charge: all extract
	$(PYTHON) scripts/line_charge.py --dir build/line_charge --corner tt --code 5

# ---------------------------------------------------------------------------
# datasheet plots, outside CI, from the results in build/
# ---------------------------------------------------------------------------

SWEEP_DIR  ?= build/trim_sweep
ACCESS_CSV ?= build/access_curves/access.csv

plots: plot-trim-sweep plot-access-curves

plot-trim-sweep:
	$(PYTHON) scripts/plots.py trim-sweep --sweep-dir $(SWEEP_DIR) --output doc/trim_sweep.png

plot-access-curves:
	$(PYTHON) scripts/plots.py access-curves --csv $(ACCESS_CSV) --output doc/access_curves.png

clean:
	rm -rf build
