# quefrac build, tests and benches
PYTHON ?= python3
CORNER ?= tt
BUILD := build
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore

.PHONY: all setup cosim tables test test-python test-rtl logic model loop fracloop tuning divider signoff plots clean

all: cosim

# Python packages the benches and tests import
setup:
	$(PIP) numpy pytest cocotb==2.1.0

# accumulator for d_cosim
cosim: $(BUILD)/cosim/accumulator.vvp

$(BUILD)/cosim/accumulator.vvp: rtl/accumulator.sv benches/cosim/accumulator_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s accumulator_cosim $^

# sizing tables, committed
tables:
	$(PYTHON) sizing/gmid.py --out sizing/tables

# tests
test: setup test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

LOGIC_RTL := rtl/accumulator.sv rtl/clock_gate.sv rtl/synchroniser.sv rtl/serial_word.sv rtl/edge_counter.sv \
	rtl/sequencer.sv rtl/quefrac_logic.sv

test-rtl: $(BUILD)/rtl/accumulator_tb.vvp $(BUILD)/rtl/logic_reset_tb.vvp
	vvp -n $(BUILD)/rtl/accumulator_tb.vvp
	vvp -n $(BUILD)/rtl/logic_reset_tb.vvp

$(BUILD)/rtl/accumulator_tb.vvp: rtl/accumulator.sv tests/rtl/accumulator_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/logic_reset_tb.vvp: $(LOGIC_RTL) tests/rtl/logic_reset_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s logic_reset_tb $^

# logic bench around the loop model, every case
logic: setup
	$(PYTHON) benches/logic/run.py --reset-test

# benches at one corner (CORNER=tt|slow|fast)
model loop fracloop tuning divider: setup all
	signoff sim signoff/quefrac.toml $@ --corner $(CORNER)

signoff: all
	signoff run signoff/quefrac.toml

plots:
	$(PIP) matplotlib
	$(PYTHON) doc/plots/lock_transient.py

clean:
	rm -rf $(BUILD)
