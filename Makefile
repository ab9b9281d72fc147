CONFIG := signoff/shortringclock.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

.PHONY: check test logic loop bands divider pfd cp reg vref model model-params budget

check: test
	signoff run $(CONFIG)

test: logic
	$(PYTHON) -m pytest -q tests

logic:
	mkdir -p build/tb
	$(PYTHON) benches/logic.py | tee build/tb/logic.log

loop:
	mkdir -p build && $(SIM) loop --corner $(CORNER) | tee build/loop-$(CORNER).txt

bands:
	BANDS_SEED=$(SEED) $(SIM) bands --corner $(CORNER)

divider pfd cp reg vref:
	$(SIM) $@ --corner $(CORNER)

# noise-budget estimate at one corner; the jitter row takes the worst of every corner
budget:
	mkdir -p build
	$(SIM) budget --corner $(CORNER) --out build/budget-$(CORNER) | tee build/budget-$(CORNER).txt

# the loop bench's last figure, model_error_pct, is the model against the transistors on a phase step
model:
	mkdir -p build
	$(SIM) model --corner $(CORNER) | tee build/model-$(CORNER).txt
	$(PYTHON) benches/logic.py | tee build/logic.txt
	$(SIM) loop --corner $(CORNER) | tee build/loop-$(CORNER).txt

# the logic bench's parameter files, tests/cases/model_<corner>.params
model-params:
	$(SIM) model --corner $(CORNER) --out build/fit_$(CORNER)
	$(PYTHON) model/fit.py --record build/fit_$(CORNER) --corner $(CORNER)

