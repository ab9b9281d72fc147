CONFIG := signoff/shortringclock.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

.PHONY: check test logic loop bands divider pfd cp reg vref model

check: test
	signoff run $(CONFIG)

test: logic
	$(PYTHON) -m pytest -q tests

logic:
	mkdir -p build/tb
	iverilog -g2012 -Wall -o build/tb/logic_tb.vvp rtl/*.sv tb/pfd_standin.sv tb/logic_tb.sv
	vvp -n build/tb/logic_tb.vvp | tee build/tb/logic_tb.log
	tail -n 2 build/tb/logic_tb.log | grep -q '^[0-9]* passed, 0 failed$$'
	iverilog -g2012 -Wall -o build/tb/reset_tb.vvp rtl/*.sv tb/pfd_standin.sv tb/reset_tb.sv
	vvp -n build/tb/reset_tb.vvp | tee build/tb/reset_tb.log
	tail -n 2 build/tb/reset_tb.log | grep -q '^[0-9]* passed, 0 failed$$'

loop:
	mkdir -p build && $(SIM) loop --corner $(CORNER) | tee build/loop-$(CORNER).txt

bands divider pfd cp reg vref:
	$(SIM) $@ --corner $(CORNER)

model:
	$(PYTHON) model/loop.py $(MODEL_ARGS)
