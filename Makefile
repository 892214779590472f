# runfabricclock

VENV    ?= build/venv
PYTHON  := $(VENV)/bin/python
STAMP   := $(VENV)/installed
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all help check test signoff layout pending tables behavioural plots crossings ring ring_hold divider p_window dtc dtc_timing bbpd pfd pump power bias model loop_gain loop logic flow clean

# Run the typical-corner loop
all: loop

# List the targets
help:
	@echo "make                  draw the divider and run the closed loop on transistors at tt"
	@echo "make check            the tests, then signoff run on every configuration (what CI runs)"
	@echo "make BENCH CORNER=C   one bench at one corner: ring ring_hold divider p_window dtc dtc_timing"
	@echo "                      bbpd pfd pump power bias model loop_gain loop (C: tt ss_hot ff_cold ss_cold ff_hot)"
	@echo "make logic            the logic bench (cocotb on Icarus around the time-domain model)"
	@echo "make flow             pll_ctrl through the OpenROAD flow, with its slacks and violations"
	@echo "make layout           draw the divider into build/layout/divider.gds"
	@echo "make tables           the gm/ID and delay tables from ngspice sweeps of the kit devices"
	@echo "make plots            redraw the lock transient from the last sign-off run"
	@echo "make crossings        each block's bench at the crossings of the specification's ranges"
	@echo "make behavioural      the loop on behavioural blocks at nominal parameters (not in CI)"
	@echo "make pending          print the open items"

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(STAMP)

# Tests, then sign-off on every configuration
check: test signoff

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# Draw the divider layout, never committed
layout: build/layout/divider.gds

build/layout/divider.gds: layout/divider.py circuits/divider.spice $(STAMP)
	$(PYTHON) layout/divider.py $@

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Build the gm/ID and delay tables
tables: $(STAMP)
	$(PYTHON) -m sizing.tables

# Close the loop on behavioural blocks
behavioural: $(STAMP)
	$(PYTHON) -m pll.benches.loop_behavioural

# Redraw the lock transient from the last sign-off run
plots: $(STAMP)
	$(PYTHON) -m pll.plots doc/plots/lock_transient.png $(foreach c,tt ss_hot ff_cold,$(c)=build/signoff/pll/spec/loop/$(c)) \
		--title "Lock at N = 10, F = 0x3333, extracted divider, sign-off run (dashed: model)"

# Run one bench at one corner, on the drawn divider
ring ring_hold divider p_window dtc dtc_timing bbpd pfd pump power bias model loop_gain loop: $(STAMP) layout
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# Run the logic bench, which no corner bears on
logic: $(STAMP)
	signoff sim signoff/pll.toml logic

# Take pll_ctrl through the OpenROAD flow
flow: $(STAMP)
	signoff sim signoff/pll.toml flow

# Run each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold ff_hot ff_rc_high ss_rc_low
CROSSING_BENCHES := ring divider dtc bbpd pfd pump bias
crossings: $(STAMP)
	@failed=""; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench at $$corner"; signoff sim benches/crossings.toml $$bench --corner $$corner || failed="$$failed $$bench@$$corner"; \
	done; done; [ -z "$$failed" ] || { echo "crossings failed:$$failed"; exit 1; }

clean:
	rm -rf build
