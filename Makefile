# JURA-PROBE

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function gain mismatch leakage settling loop supply startup enable padstep vddl oppoint shifter mux_switch
SEED300 ?= 7
PYTHON ?= python3

.PHONY: all tt test pytest signoff pending mismatch300

all: tt

# whole circuit at the typical corner, figures only
tt:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/jura_probe.toml $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# 300 mismatch samples at tt with a seed other than CI's, recorded in the README
mismatch300:
	signoff sim signoff/jura_probe.toml mismatch --corner tt --samples 300 --seed $(SEED300)
