# quefrac build, tests and benches
PYTHON ?= python3
CORNER ?= tt
BUILD := build
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore

.PHONY: all setup cosim c layout tables test test-python test-rtl test-c logic model loop fracloop tuning divider spur noise wide \
	flow flow-plot signoff plots datasheet clean

all: cosim c layout

# Python packages the benches and tests import
setup:
	$(PIP) numpy pytest cocotb==2.1.0 gdstk==1.0.2

# accumulator for d_cosim
cosim: $(BUILD)/cosim/accumulator.vvp

$(BUILD)/cosim/accumulator.vvp: rtl/accumulator.sv benches/cosim/accumulator_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s accumulator_cosim $^

# drawn prescaler; no GDS is committed
layout: $(BUILD)/gds/prescaler.gds

$(BUILD)/gds/prescaler.gds: layout/prescaler.py setup
	mkdir -p $(dir $@)
	$(PYTHON) layout/prescaler.py $@

# bring-up code: static and shared library (the logic bench loads the latter), tests
CC := gcc
CFLAGS := -O2 -Wall -Wextra -Werror -std=c11
C_HEADERS := c/quefrac.h c/quefrac_shim.h

c: $(BUILD)/c/libquefrac.a $(BUILD)/c/libquefrac.so $(BUILD)/c/test_quefrac

$(BUILD)/c/quefrac.o: c/quefrac.c $(C_HEADERS)
	mkdir -p $(dir $@)
	$(CC) $(CFLAGS) -fPIC -c -o $@ $<

$(BUILD)/c/libquefrac.a: $(BUILD)/c/quefrac.o
	ar rcs $@ $^

$(BUILD)/c/libquefrac.so: $(BUILD)/c/quefrac.o
	$(CC) -shared -o $@ $^

$(BUILD)/c/test_quefrac: c/test_quefrac.c $(BUILD)/c/libquefrac.a $(C_HEADERS)
	$(CC) $(CFLAGS) -Ic -o $@ $< $(BUILD)/c/libquefrac.a

# sizing tables, committed
tables:
	$(PYTHON) sizing/gmid.py --out sizing/tables

# tests
test: setup test-python test-rtl test-c

test-python:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

test-c: c
	$(BUILD)/c/test_quefrac

LOGIC_RTL := rtl/accumulator.sv rtl/clock_gate.sv rtl/synchroniser.sv rtl/serial_word.sv rtl/edge_counter.sv \
	rtl/sequencer.sv rtl/quefrac_logic.sv

test-rtl: $(BUILD)/rtl/accumulator_tb.vvp $(BUILD)/rtl/edge_counter_tb.vvp $(BUILD)/rtl/logic_reset_tb.vvp
	vvp -n $(BUILD)/rtl/accumulator_tb.vvp
	vvp -n $(BUILD)/rtl/edge_counter_tb.vvp
	vvp -n $(BUILD)/rtl/logic_reset_tb.vvp

$(BUILD)/rtl/accumulator_tb.vvp: rtl/accumulator.sv tests/rtl/accumulator_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/edge_counter_tb.vvp: rtl/synchroniser.sv rtl/edge_counter.sv tests/rtl/edge_counter_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s edge_counter_tb $^

$(BUILD)/rtl/logic_reset_tb.vvp: $(LOGIC_RTL) tests/rtl/logic_reset_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s logic_reset_tb $^

# logic bench around the loop model, every case
logic: setup
	$(PYTHON) benches/logic/run.py --reset-test

# benches at one corner (CORNER=tt|slow|fast)
model loop fracloop tuning divider spur noise wide: setup all
	signoff sim signoff/quefrac.toml $@ --corner $(CORNER)

# The loop bench outside CI, its loop decks at a mismatch sample (1 core, about 15 minutes). The worst of the pump
# bench's 60 samples in the CI run of 4d63d45: fast, seed 2, 48.7 ps. The settling run draws the pump bench's
# values only because both put bias, PFD, pump and filter first; the transistor runs, which hold the ring, draw
# other values (loop notes). Set the seed and corner from the pump bench's newest run.
WORST_PUMP_SEED ?= 2
WORST_PUMP_CORNER ?= fast
WORST_PUMP_OUT ?= $(BUILD)/loop-worst-pump

.PHONY: loop-worst-pump
loop-worst-pump: setup all
	LOOP_MISMATCH_SEED=$(WORST_PUMP_SEED) signoff sim signoff/quefrac.toml loop --corner $(WORST_PUMP_CORNER) \
	  --out $(WORST_PUMP_OUT)

# the logic through the stock ORFS flow (build/flow), its timing, checks and power in lock
flow:
	$(PYTHON) flow/run.py

# the routed logic beside the drawn prescaler, from the last make flow and make layout
FLOW_GDS := $(BUILD)/flow/orfs/results/sky130hd/quefrac_logic/base/6_final.gds

flow-plot: $(BUILD)/gds/prescaler.gds
	test -f $(FLOW_GDS) || { echo "no routed logic: run make flow"; exit 1; }
	$${PYTHON_EXE:-$(PYTHON)} doc/plots/layout.py $(FLOW_GDS) $(BUILD)/gds/prescaler.gds doc/plots/flow_layout.png

signoff: all
	signoff run signoff/quefrac.toml

RUN ?= $(BUILD)/signoff/quefrac

# datasheet tables and the README's Results table from one sign-off run
datasheet:
	@test -n "$(COMMIT)" || { echo "datasheet: COMMIT must name the commit the run was made from"; exit 1; }
	$(PYTHON) doc/datasheet.py $(RUN) $(COMMIT)

# plots of one sign-off run: make plots RUN=build/signoff/quefrac COMMIT=<commit of the run>
PYTHON_EXE ?= $(PYTHON)
# the noise bench's worst corner
NOISE_CORNER ?= slow

plots: layout
	@test -n "$(COMMIT)" || { echo "plots: COMMIT must name the commit the run was made from"; exit 1; }
	$(PIP) matplotlib
	$(PYTHON) doc/plots/tuning_curves.py $(RUN) --commit $(COMMIT)
	$(PYTHON) doc/plots/lock_transient.py --run $(RUN)/spec/loop/tt --commit $(COMMIT)
	$(PYTHON_EXE) doc/plots/layout.py $(BUILD)/gds/prescaler.gds doc/plots/prescaler_layout.png
	$(PYTHON) doc/plots/phase_noise.py --run $(RUN)/spec/noise/$(NOISE_CORNER) --out doc/plots/phase_noise_$(NOISE_CORNER).png --commit $(COMMIT)

clean:
	rm -rf $(BUILD)

# crossings, outside CI: each block's shortest bench once at each corner between the three, nominal devices
# (--samples 0), one bench at a time; signoff runs the tuning bench's two supplies at once.
# Logs and signoff's tables go to build/crossings/; the results are kept in doc/notes/crossings.md.
CROSSING_CORNERS := ss_cold ff_hot_low ff_cold_low ss_hot_high tt_rc_high tt_rc_low
CROSSING_BENCHES := divider tuning pump buffer

.PHONY: crossings
crossings: setup all
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	for b in $(CROSSING_BENCHES); do for c in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings/crossings.toml $$b --corner $$c --samples 0 --out $(BUILD)/crossings/$$b-$$c \
	    > $(BUILD)/crossings/$$b-$$c.log 2>&1; echo "$$b-$$c: exit $$?" >> $(BUILD)/crossings/exits.txt; \
	done; done
	cat $(BUILD)/crossings/exits.txt
	grep -h "^row" $(BUILD)/crossings/*.log
