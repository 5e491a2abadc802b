# ------------------------------------------------------------------------------
# Makefile: tests, sign-off and design runs of krihad
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit stimulus-check signoff sim review clean

test: unit stimulus-check signoff

unit:
	$(PYTHON) -m pytest -q

stimulus-check:
	$(PYTHON) -m krihad.stimulus --check

# every configuration, whole; the pending list is printed even when one fails.
# signoff exits 0 on PASS and OPEN, 1 on FAIL and 2 on ERROR.
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; \
	exit $$status

sim:
	signoff sim signoff/krihad.toml taps --corner tt --samples 0 | grep -E 'tap|offset|power'

# design-review decks, outside CI; signoff run skips benches that no row uses
REVIEW_BENCHES := clockgen_reset delay_hold sampling sections_vd headroom
review:
	@for bench in $(REVIEW_BENCHES); do \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/krihad.toml $$bench --corner $$corner --samples 0 --out build/review/$$bench-$$corner | head -n 1; \
	  done; \
	done

clean:
	rm -rf build spec
