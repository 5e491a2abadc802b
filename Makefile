# ------------------------------------------------------------------------------
# Makefile: tests, sign-off and design runs of krihad
# ------------------------------------------------------------------------------

PYTHON  ?= python3
comma   := ,
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test checks unit stimulus-check cells-check signoff sim review convergence seeds trim-table crossings taps-crossings trim-crossings clean

# every check, with its CPU time by bench in build/cpu_table.md
test:
	$(PYTHON) -m krihad.cputime --out build/test_time.txt --table build/cpu_table.md -- \
	  $(MAKE) --no-print-directory checks

checks: unit stimulus-check cells-check layout signoff

unit:
	$(PYTHON) -m pytest -q

stimulus-check:
	$(PYTHON) -m krihad.stimulus --check

cells-check:
	$(PYTHON) -m krihad.cells --check

# every configuration, whole, side by side, each into its own log, printed
# in turn as it ends; the pending list is printed even when one fails.
# signoff exits 0 on PASS and OPEN, 1 on FAIL and 2 on ERROR.
signoff:
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	set -- $$pids; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $$1 || status=1; shift; \
	  echo "=== signoff run $$config"; cat build/logs/signoff-$$name.log; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; \
	exit $$status

sim:
	signoff sim signoff/krihad.toml taps --corner tt --samples 0 --out build/sim | grep -E 'tap|offset|power'

# design-review decks, outside CI; signoff run skips benches that no row uses
REVIEW_BENCHES := clockgen_reset delay_hold sampling sections_vd
review:
	@for bench in $(REVIEW_BENCHES); do \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/krihad.toml $$bench --corner $$corner --samples 0 --out build/review/$$bench-$$corner | head -n 1; \
	  done; \
	done

# transient setting of the taps decks against half of it, over twice the
# bench's length, at every corner
convergence:
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/krihad.toml convergence --corner $$corner --samples 0 --out build/convergence/$$corner \
	    | grep -E '^convergence:|step_' ; \
	done

# the taps deck on a second seed of its stimulus
seeds:
	@for corner in tt ss_cold; do \
	  signoff sim signoff/krihad.toml seeds --corner $$corner --samples 0 --out build/seeds/$$corner \
	    | grep -E '^seeds|seed_' ; \
	done

# the whole corner by code table of the trim bench, recorded for the datasheet
TRIM_CORNERS := tt ss_cold ff_hot
trim-table:
	@mkdir -p doc/trim
	@for corner in $(TRIM_CORNERS); do \
	  signoff sim signoff/krihad.toml trim_table --corner $$corner --samples 0 --out build/trim_table/$$corner \
	    | grep -E '^trim' ; \
	  { echo "# recorded by make trim-table; do not edit"; \
	    cat build/trim_table/$$corner/spec/trim_table/$$corner/trim_table.csv; } > doc/trim/trim_table_$$corner.csv; \
	done

# each block's shortest decks at the crossings of the specification's ranges
CROSSING_BENCHES := startup headroom stability stability_h0 clockgen_loads delay_hold sections_vd
crossings:
	@for corner in ff_low_supply ss_cold_passives_low ff_cold_passives_low ff_hot_passives_high; do \
	  signoff sim review/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner | grep -v '^Not a sign-off'; \
	done

# the taps deck with the extracted H0 at the low supply crossings, side by
# side, each printed as it is read
TAPS_CROSSINGS := tt_low_supply_cold ff_low_supply ss_low_supply_hot ss_cold_passives_low
taps-crossings: layout
	@for corner in $(TAPS_CROSSINGS); do \
	  signoff sim review/taps_crossings.toml taps --corner $$corner --samples 0 \
	    --out build/taps_crossings/$$corner > build/taps_crossings-$$corner.log 2>&1 & \
	done; wait; \
	for corner in $(TAPS_CROSSINGS); do \
	  echo "=== $$corner"; grep -E 'tap|offset' build/taps_crossings-$$corner.log; \
	done

# the trim bench at the three corners and at the other crossings of 1.62 V
# and 1.98 V with -20 C and 85 C, fast and slow, all at once; prints each
# pick and its supply current over tt's trimmed supply
TRIM_CROSSINGS := tt ss_cold ff_hot ff_low_supply_cold ff_low_supply ff_cold_passives_low ss_high_supply_cold ss_low_supply_hot ss_high_supply_hot
trim-crossings: layout
	@signoff sim review/trim_crossings.toml trim -j 9 --corner $(subst $(eval) ,$(comma),$(TRIM_CROSSINGS)) \
	  --samples 0 --out build/trim_crossings > build/trim_crossings.log 2>&1; \
	grep -E '^trim [a-z_]+:' build/trim_crossings.log \
	  | awk -F'[ :,=]+' '{ for (i = 3; i < NF; i += 2) v[$$i] = $$(i + 1); \
	      if ($$2 == "tt") tt = v["supply_ma"]; \
	      line[++n] = sprintf("%-22s code %s  worst tap %.3f %%  supply %.4f mA", $$2, v["trim_code"], v["tap_error_pct"], v["supply_ma"]); \
	      supply[n] = v["supply_ma"] } \
	    END { for (i = 1; i <= n; i++) printf "%s  over tt %.3f\n", line[i], supply[i] / tt }'

clean:
	rm -rf build spec

# ------------------------------------------------------------------------------
# Layout of the drawn H0 section
# ------------------------------------------------------------------------------

.PHONY: layout layout-png datasheet

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/h0_section.tcl < /dev/null

layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/h0_section.gds -rd png=doc/h0_section_layout.png

# ------------------------------------------------------------------------------
# Datasheet plots from a sign-off run
# ------------------------------------------------------------------------------

# RUN is the spec folder of signoff run, or X/spec after signoff sim --out X.
# The nominal taps run sits in taps/tt itself, because mismatch samples get
# sibling folders (CORNER_sample_SEED), never subfolders of tt. The trim
# tables are the record of make trim-table.
RUN ?= build/signoff/krihad/spec

datasheet: layout-png
	$(PYTHON) -m krihad.datasheet --trim $(wildcard doc/trim/trim_table_*.csv) --taps $(RUN)/taps/tt/taps.txt --out doc
