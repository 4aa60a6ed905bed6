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

# runs kept outside CI, each printed into runs/
recorded: ring-sweep ring-drift startup-slow rbank-tc

ring-sweep:
	signoff sim $(EXTRA) ring_sweep --corner ss_cold | tee runs/ring_sweep.txt

ring-drift:
	signoff sim $(EXTRA) ring_drift --corner tt | tee runs/ring_drift.txt

startup-slow:
	for corner in tt ss_cold ff_hot; do signoff sim $(EXTRA) startup_slow --corner $$corner; done | tee runs/startup_slow.txt

rbank-tc:
	signoff sim $(EXTRA) rbank_tc --corner tt | tee runs/rbank_tc.txt

clean:
	rm -rf build spec
