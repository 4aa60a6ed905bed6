# wicapring: tables, benches, recorded runs and the whole check

PYTHON ?= python3
CONFIG := signoff/wicapring.toml
EXTRA := runs/extra.toml
BENCH ?= channel
CORNER ?= tt

.PHONY: all tables test bench check ci recorded ring-sweep ring-drift startup-slow rbank-tc clean

all: tables test check

tables:
	$(PYTHON) tools/tables.py --out build/tables

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, while designing: make bench BENCH=tia CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration in signoff/, whole; only SIGNOFF PASS is signed off
check:
	set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config; done

ci:
	bash .ci/run

# runs kept outside CI; each keeps the figures of its run logs in runs/NAME.txt
recorded: ring-sweep ring-drift startup-slow rbank-tc

define record
	signoff sim $(EXTRA) $(1) --corner $(2)
	{ echo "# signoff sim $(EXTRA) $(1) --corner $(2), schematic"; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' build/signoff/extra.sim.$(1)/spec/$(1)/$(2)/run.log; } >> runs/$(1).txt
endef

ring-sweep:
	rm -f runs/ring_sweep.txt
	$(call record,ring_sweep,ss_cold)

ring-drift:
	rm -f runs/ring_drift.txt
	$(call record,ring_drift,tt)

startup-slow:
	rm -f runs/startup_slow.txt
	$(call record,startup_slow,ss_cold)

rbank-tc:
	rm -f runs/rbank_tc.txt
	$(call record,rbank_tc,tt)
	$(call record,rbank_tc,ss_cold)
	$(call record,rbank_tc,ff_hot)

clean:
	rm -rf build spec
