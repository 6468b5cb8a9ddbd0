# ----------------------------------------------------------------------------
# Makefile  tests, sign-off and the main benches
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: check test signoff peak bench record results crossed mismatch lastdrv

check: test signoff

test:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ---------------------------------------------------------------- while designing
peak:
	signoff sim signoff/skyvane.toml peak_bt --corner $(CORNER)

bench:
	signoff sim signoff/skyvane.toml $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- recorded runs
# A whole sign-off run, failures too, kept in runs/ with its figures.
RUN ?= signoff-$(shell date +%F)

record:
	mkdir -p runs
	-signoff run signoff/skyvane.toml --out build/record 2>&1 | tee runs/$(RUN).txt
	cp build/record/spec/values.csv runs/$(RUN).csv

results:
	python3 doc/results.py signoff/skyvane.toml runs/$(RUN).csv --run runs/$(RUN).txt

# ---------------------------------------------------------------- outside CI
# Each records its figures, failures too, in runs/ with the command lines and CPU times.
crossed:
	python3 -m skyvane.crossed

mismatch:
	python3 -m skyvane.mismatch

# zero-state timing of the last drivers at the four corners
lastdrv:
	mkdir -p runs
	signoff sim signoff/skyvane.toml lastdrv --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/lastdrv 2>&1 | tee runs/lastdrv-$(shell date +%F).txt
