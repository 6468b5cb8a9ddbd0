# ----------------------------------------------------------------------------
# Makefile  tests, sign-off and the main benches
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: check test signoff peak bench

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
