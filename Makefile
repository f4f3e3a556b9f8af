# ---------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the Figtide slice
# ---------------------------------------------------------------------------

PYTHON      ?= python3
CONFIG      := signoff/figtide.toml
LOGIC_BUILD := build/logic
CALIB_RTL   := rtl/calib_ctrl.sv
CORNER      ?= tt

.PHONY: all generated logic test test-python test-logic slice signoff check clean
.PHONY: reset-test logic-bench flow flow-bench
.PHONY: trim-sweep trim-sweep-all crossings calibrate-then-move slice-mismatch extract

all: generated logic layout

include layout/layout.mk

# ---------------------------------------------------------------------------
# generated netlists and decks, committed beside their scripts
# ---------------------------------------------------------------------------

generated: circuit/bitcell_array.spice bench/slice.spice bench/write.spice bench/standby.spice

# Always typed out again, so a build never runs on a stale copy.
circuit/bitcell_array.spice: scripts/gen_bitcell_array.py FORCE
	$(PYTHON) $<

bench/slice.spice bench/write.spice bench/standby.spice: scripts/gen_slice_bench.py FORCE
	$(PYTHON) $< $(basename $(notdir $@)) $@

FORCE:

# ---------------------------------------------------------------------------
# calibration controller
# ---------------------------------------------------------------------------

logic: $(LOGIC_BUILD)/calib_ctrl_tb.vvp $(LOGIC_BUILD)/calib_cosim.vvp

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
# tests
# ---------------------------------------------------------------------------

test: test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic: $(LOGIC_BUILD)/calib_ctrl_tb.vvp
	vvp -n $<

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

# Each transistor bench holds about 2.5 GB in ngspice, so at most six run at once.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

# every configuration in signoff/, each run whole; a failed one fails the target at the end
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@failed=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config -j $(JOBS) || failed=1; \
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

clean:
	rm -rf build
