CONFIG := signoff/shortringclock.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

.PHONY: check test logic loop spur-sample bands divider pfd cp reg vref model model-params budget wires2x crossings datasheet record pump-attempts

# the cost table and the pending list are printed whatever the verdict, and the verdict's status
# is kept
check: test
	status=0; signoff run $(CONFIG) || status=$$?; \
	$(PYTHON) benches/cost.py build/signoff/shortringclock || status=1; \
	echo "open items, signoff/pending:"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

logic:
	mkdir -p build/tb
	$(PYTHON) benches/logic.py | tee build/tb/logic.log

loop:
	mkdir -p build && $(SIM) loop --corner $(CORNER) | tee build/loop-$(CORNER).txt

# the loop with the pump bench's worst mismatch sample (seed 13), outside CI
spur-sample:
	mkdir -p build && $(SIM) loop_pump_sample --corner $(CORNER) --out build/spur-sample-$(CORNER) | tee build/spur-sample-$(CORNER).txt

bands:
	BANDS_SEED=$(SEED) $(SIM) bands --corner $(CORNER)

divider pfd cp reg vref:
	$(SIM) $@ --corner $(CORNER)

# the pump's mismatch attempts at one corner, outside CI; every attempt runs, since each misses its
# row somewhere
pump-attempts:
	mkdir -p build
	@failed=0; \
	for bench in cp_longer cp_instances cp_combined cp_balance cp_balance_052 cp_balance_052_l40; do \
	  $(SIM) $$bench --corner $(CORNER) -j 1 --out build/$$bench-$(CORNER) | tee build/$$bench-$(CORNER).txt || failed=1; \
	done; \
	exit $$failed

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

# every row at its tightest corner at the estimated wire load and at twice it, one table
wires2x:
	$(PYTHON) benches/wires2x.py

# each block's shortest bench at the crossings of the ranges, outside CI; slow and cold is the
# corner ss_cold, which CI runs. The passive crossings leave out the phase detector, which holds
# no passive.
CROSSING_BENCHES := pfd cp reg vref divider model bands
PASSIVE_BENCHES := cp vref reg divider model bands
crossings:
	@failed=0; \
	for bench in $(CROSSING_BENCHES); do \
	  $(SIM) $$bench --corner ff_hot --at vdd=0.665 -j 1 --out build/crossings/$${bench}_ff_hot_lowvdd || failed=1; \
	done; \
	for bench in $(PASSIVE_BENCHES); do \
	  $(SIM) $$bench --corner ss --at rscale=0.85 --at cscale=0.85 -j 1 --out build/crossings/$${bench}_ss_passives_low || failed=1; \
	  $(SIM) $$bench --corner ff --at rscale=1.15 --at cscale=1.15 -j 1 --out build/crossings/$${bench}_ff_passives_high || failed=1; \
	done; \
	exit $$failed

# the datasheet and its plots from the committed record of a CI run; it stops if the record's
# commit differs from the checkout in anything that a bench runs
datasheet:
	$(PYTHON) doc/plots.py doc/record/spec
	$(PYTHON) doc/datasheet.py

# after .ci/run on a clean clone: copy its figures into doc/record (CI_LOG is the run's output)
record:
	$(PYTHON) doc/datasheet.py --save build/signoff/shortringclock --ci-log $(CI_LOG)
