# wicapring: tables, benches, recorded runs and the whole check

# Every target runs in the project's own Python environment, pinned, which it builds first.
VENV := build/venv
PACKAGES := numpy==2.4.6 pytest==8.3.5 gdstk==1.0.2
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python
CONFIG := signoff/wicapring.toml
EXTRA := runs/extra.toml
BENCH ?= channel
# the Python with KLayout's module, for the layout's PCells (the same default as CI's)
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
CORNER ?= tt

.PHONY: all venv tables model test channel bench gds datasheet datasheet-plots layout-png pixel column8 slot-ranges slot-plan plate-pair check ci recorded ring-sweep ring-drift startup-slow rbank-tc crossings ring-study ring-pull counter-clock crosstalk-cases drift-mismatch ring-reset ring-pair column-rows column8-tia-crossings accuracy crosstalk-beat clean

all: tables test check

venv: $(VENV)/.packages

$(VENV)/.packages:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

tables: venv
	$(PYTHON) tools/tables.py --out build/tables

# the pixel's Verilog-A model, compiled for ngspice
model: venv build/model/wicapring_pixel.osdi

build/model/wicapring_pixel.osdi: model/wicapring_pixel.va
	mkdir -p build/model
	openvaf $< -o $@

test: venv
	$(PYTHON) -m pytest -q tests

# the main job: the whole channel at the typical corner (two rows, the TIA, 2 us of the output and
# its FFT), with the pinned environment, the drawn pixel and the model built first
channel: gds model
	signoff sim $(CONFIG) channel --corner tt

# one bench at one corner, while designing: make bench BENCH=tia CORNER=ss_cold
bench: gds model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the pixel's layout, drawn from its schematic into build/gds/pixel.gds
gds: venv
	$(PYTHON) layout/pixel.py

# the datasheet's curves in doc/, from the logs of the last whole run (make check)
datasheet-plots: venv
	$(VENV)/bin/pip install -q --disable-pip-version-check matplotlib==3.11.2
	$(PYTHON) tools/datasheet_plots.py build/signoff/wicapring doc

# the table of rows in the datasheet and the README, and the datasheet's curves, from the last whole
# run (make check); name that run
DATASHEET_RUN ?= the last whole run of make check
# handed over in the environment, so that quotes or backticks in the run's name stay text
export DATASHEET_RUN
DATASHEET_RUNS := signoff/wicapring.toml=build/signoff/wicapring signoff/pixel.toml=build/signoff/pixel signoff/column8.toml=build/signoff/column8
datasheet: datasheet-plots
	$(PYTHON) tools/datasheet.py --run "$$DATASHEET_RUN" --datasheet doc/datasheet.md --form full $(DATASHEET_RUNS)
	$(PYTHON) tools/datasheet.py --run "$$DATASHEET_RUN" --datasheet README.md --form compact $(DATASHEET_RUNS)

# the layout's picture in the datasheet, doc/pixel_layout.png
layout-png: gds
	$(PYTHON_EXE) tools/layout_png.py build/gds/pixel.gds doc/pixel_layout.png 700

# the drawn pixel's configuration alone
pixel: gds
	signoff run signoff/pixel.toml

# two abutted pixels extracted once for the plate-to-plate capacitance, kept in runs/plate_pair.txt
plate-pair: gds
	$(PYTHON) layout/pixel.py --pair
	signoff extract build/layout_work/plate_pair.toml pixel_pair
	{ echo "# make plate-pair: signoff extract build/layout_work/plate_pair.toml pixel_pair (Magic, parasitics c)"; \
	  $(PYTHON) layout/pixel.py --capacitance build/extracted/pixel_pair.spice electrode0 electrode1; } > runs/plate_pair.txt

# every configuration in signoff/, whole and side by side, each printed when all have ended; only
# SIGNOFF PASS is signed off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: gds model
	mkdir -p build/check
	for config in $(CONFIGS); do \
	  { signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1; \
	    echo $$? > build/check/$$(basename $$config .toml).status; } & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

ci:
	bash .ci/run

# runs kept outside CI; each keeps the figures of its run logs in runs/NAME.txt
recorded: ring-sweep ring-drift startup-slow rbank-tc counter-clock

# ring topology study, each candidate alone on an ideal row current; about 30 CPU-minutes a candidate
# the victim's pull through the shared saline for each reset of the electrode, at tt
ring-pull:
	{ echo "# $(PYTHON) tools/ring_study.py --pull --candidates $(PULL_CANDIDATES), schematic, ideal row currents"; \
	  $(PYTHON) tools/ring_study.py --pull --candidates $(PULL_CANDIDATES); } > runs/ring_pull.txt.new
	mv runs/ring_pull.txt.new runs/ring_pull.txt

PULL_CANDIDATES := reset_4ff reset_4ff_starved8 reset_4ff_0p3u reset_4ff_0p3u_1u

# the electrode's reset and the ring's loads against slope and pull, with the drawn pixel's plate and
# wiring, at the three corners; about 7 CPU-hours
RESET_CANDIDATES := drawn starved8 starved4_hold6 starved4_hold12 starved3_hold12
LOAD_CANDIDATES := drawn_6ff drawn_0p3u drawn_6ff_0p3u drawn_6ff_0p5u
ring-reset:
	{ echo "# $(PYTHON) tools/ring_study.py --candidates $(RESET_CANDIDATES), schematic, ideal row currents"; \
	  $(PYTHON) tools/ring_study.py --candidates $(RESET_CANDIDATES); \
	  echo "# $(PYTHON) tools/ring_study.py --pull --corners tt ss_cold ff_hot --candidates $(RESET_CANDIDATES)"; \
	  $(PYTHON) tools/ring_study.py --pull --corners tt ss_cold ff_hot --candidates $(RESET_CANDIDATES); \
	  echo "# $(PYTHON) tools/ring_study.py --no-tc --candidates $(LOAD_CANDIDATES), schematic, ideal row currents"; \
	  $(PYTHON) tools/ring_study.py --no-tc --candidates $(LOAD_CANDIDATES); \
	  echo "# $(PYTHON) tools/ring_study.py --pull --corners tt ss_cold ff_hot --candidates $(LOAD_CANDIDATES)"; \
	  $(PYTHON) tools/ring_study.py --pull --corners tt ss_cold ff_hot --candidates $(LOAD_CANDIDATES); \
	} > runs/ring_reset.txt.new
	mv runs/ring_reset.txt.new runs/ring_reset.txt

# the plain decks that run at reltol 1e-3 (channel, startup, tuning, mismatch) rerun as they are and at
# the configuration's 1e-4, every corner and sample, each figure and the CPU time side by side; about
# 2 CPU-hours
ACCURACY_BENCHES := channel startup tuning mismatch
accuracy: gds model
	for bench in $(ACCURACY_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --out build/signoff/accuracy.$$bench > build/signoff/accuracy.$$bench.log 2>&1 & \
	done; wait
	{ echo "# make accuracy: signoff sim $(CONFIG) BENCH for $(ACCURACY_BENCHES), then $(PYTHON) tools/accuracy.py on each bench's runs, pixel extracted"; \
	  $(PYTHON) tools/accuracy.py $(foreach bench,$(ACCURACY_BENCHES),build/signoff/accuracy.$(bench)/spec/$(bench)); \
	} > runs/accuracy.txt.new
	mv runs/accuracy.txt.new runs/accuracy.txt

# two rings on the shared saline, the neighbour landing 4 MHz above the 90 MHz victim: the victim's worst
# 100-cycle window against the reference's, the slope, and the fit of pull to slope, at the three
# corners; about 2.5 CPU-hours
PAIR_CANDIDATES := drawn_6ff clamp_steered4 clamp_steered4_plate10 clamp_steered2
ring-pair: venv
	{ echo "# $(PYTHON) tools/ring_study.py --pair --jobs 5 --corners tt ss_cold ff_hot --candidates $(PAIR_CANDIDATES), schematic, ideal row currents"; \
	  $(PYTHON) tools/ring_study.py --pair --jobs 5 --corners tt ss_cold ff_hot --candidates $(PAIR_CANDIDATES); \
	} > runs/ring_pair.txt.new
	mv runs/ring_pair.txt.new runs/ring_pair.txt

ring-study:
	{ echo "# $(PYTHON) tools/ring_study.py, schematic, ideal row current, ideal loads"; \
	  $(PYTHON) tools/ring_study.py; } > runs/ring_study.txt.new
	mv runs/ring_study.txt.new runs/ring_study.txt

define record
	signoff sim $(EXTRA) $(1) --corner $(2)
	{ echo "# signoff sim $(EXTRA) $(1) --corner $(2), pixel extracted"; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' build/signoff/extra.sim.$(1)/spec/$(1)/$(2)/run.log; } >> runs/$(1).txt
endef

ring-sweep: gds
	rm -f runs/ring_sweep.txt
	$(call record,ring_sweep,tt)
	$(call record,ring_sweep,ss_cold)
	$(call record,ring_sweep,ff_hot)

# the ring's highest frequency for the self-test counter: ss_cold, the ff crossings at 1.08 V and 85 C
# and at 1.32 V and -20 C (the fastest), and tt at 1.08 V
counter-clock: gds
	rm -f runs/counter_clock.txt
	set -e; for corner in ss_cold ff_hot_low ff_cold; do \
	  signoff sim $(EXTRA) ring_max --corner $$corner; \
	  { echo "# signoff sim $(EXTRA) ring_max --corner $$corner, pixel extracted"; \
	    grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' build/signoff/extra.sim.ring_max/spec/ring_max/$$corner/run.log; } >> runs/counter_clock.txt; \
	done
	signoff sim $(EXTRA) ring_max --corner tt --at vdd=1.08
	{ echo "# signoff sim $(EXTRA) ring_max --corner tt --at vdd=1.08, pixel extracted"; \
	  grep -hE '^[A-Za-z_][A-Za-z0-9_]* = ' build/signoff/extra.sim.ring_max/spec/ring_max/tt*/run.log; } >> runs/counter_clock.txt

ring-drift: gds
	rm -f runs/ring_drift.txt
	set -e; for corner in tt ss_cold ff_hot; do \
	  signoff sim $(EXTRA) ring_drift --corner $$corner --at vdd=1.08,1.32 --out build/signoff/ring_drift.$$corner > /dev/null; \
	  for folder in build/signoff/ring_drift.$$corner/spec/ring_drift/*/; do \
	    { echo "# signoff sim $(EXTRA) ring_drift --corner $$corner --at vdd=1.08,1.32 ($$(basename $$folder)), schematic"; \
	      grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' $$folder/run.log; } >> runs/ring_drift.txt; \
	  done; \
	done

startup-slow: gds
	rm -f runs/startup_slow.txt
	$(call record,startup_slow,ss_cold)

rbank-tc: gds
	rm -f runs/rbank_tc.txt
	$(call record,rbank_tc,tt)
	$(call record,rbank_tc,ss_cold)
	$(call record,rbank_tc,ff_hot)

# each block's shortest bench at the crossings of runs/extra.toml, all in runs/crossings.txt;
# a subset: make crossings CROSSINGS=ss_hot_low CROSSING_BENCHES="bias_loop tia"
CROSSINGS ?= ss_hot_low ff_hot_low ss_cold_resbcs ff_hot_reswcs
CROSSING_BENCHES ?= bias_loop tia tuning startup channel

crossings: gds
	rm -f runs/crossings.txt
	set -e; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(EXTRA) $$bench --corner $$corner --out build/signoff/crossing.$$bench.$$corner > /dev/null & \
	done; done; wait
	set -e; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  folder=build/signoff/crossing.$$bench.$$corner/spec/$$bench/$$corner; \
	  { echo "# signoff sim $(EXTRA) $$bench --corner $$corner, pixel extracted"; \
	    cat $$folder/run.log $$(ls $$folder/post.log 2>/dev/null) | grep -E '^[A-Za-z_][A-Za-z0-9_]* = '; } >> runs/crossings.txt; \
	done; done

# the crosstalk bench's alone and near cases, at the three corners
crosstalk-cases: gds
	rm -f runs/crosstalk_cases.txt
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(EXTRA) crosstalk_cases --corner $$corner --out build/signoff/crosstalk_cases.$$corner > /dev/null & \
	done; wait
	set -e; for corner in tt ss_cold ff_hot; do \
	  { echo "# signoff sim $(EXTRA) crosstalk_cases --corner $$corner, pixel extracted"; \
	    grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' build/signoff/crosstalk_cases.$$corner/spec/crosstalk_cases/$$corner/command.log; \
	  } >> runs/crosstalk_cases.txt; \
	done

# the crosstalk bench with up to 200 cycles past each first window, so that every case's record
# holds the slowest beats that CI's 60 cut short (179 and 147 cycles at ss_cold and ff_hot), at the
# three corners; about 90 CPU-minutes
crosstalk-beat: gds
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(EXTRA) crosstalk_full_beat --corner $$corner --out build/signoff/crosstalk_full_beat.$$corner > /dev/null & \
	done; wait
	set -e; { for corner in tt ss_cold ff_hot; do \
	  echo "# signoff sim $(EXTRA) crosstalk_full_beat --corner $$corner, pixel extracted"; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' build/signoff/crosstalk_full_beat.$$corner/spec/crosstalk_full_beat/$$corner/command.log; \
	done; } > runs/crosstalk_full_beat.txt.new
	mv runs/crosstalk_full_beat.txt.new runs/crosstalk_full_beat.txt

# the column's DC margin and the TIA with 0 to 8 column sources on at once, without and with a
# column bleed, at the three corners and the crossings that squeeze the column
COLUMN_CORNERS := tt ss_cold ff_hot ss_hot_low ff_hot_low ff_hot_reswcs
column-rows:
	rm -f runs/column_rows.txt
	for corner in $(COLUMN_CORNERS); do \
	  signoff sim $(EXTRA) column_rows --corner $$corner --out build/signoff/column_rows.$$corner > /dev/null & \
	done; wait
	set -e; for corner in $(COLUMN_CORNERS); do \
	  { echo "# signoff sim $(EXTRA) column_rows --corner $$corner, schematic"; \
	    grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' build/signoff/column_rows.$$corner/spec/column_rows/$$corner/run.log; \
	  } >> runs/column_rows.txt; \
	done

# the eight-row column's TIA with its bleed, no source on and all eight on, at the three corners
# and the five crossings, one run at a time; under a CPU-minute
COLUMN8_CORNERS := tt ss_cold ff_hot ss_hot_low ff_hot_low ss_cold_resbcs ff_cold ff_hot_reswcs
column8-tia-crossings:
	set -e; for corner in $(COLUMN8_CORNERS); do \
	  signoff sim $(EXTRA) column8_tia --corner $$corner --out build/signoff/column8_tia.$$corner > /dev/null; \
	done
	set -e; { for corner in $(COLUMN8_CORNERS); do \
	  echo "# signoff sim $(EXTRA) column8_tia --corner $$corner, schematic"; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' build/signoff/column8_tia.$$corner/spec/column8_tia/$$corner/run.log; \
	done; } > runs/column8_tia.txt.new
	mv runs/column8_tia.txt.new runs/column8_tia.txt

# the drift bench on ten fixed-seed mismatch samples at tt and 1.20 V
drift-mismatch: gds
	signoff sim $(EXTRA) drift_mismatch --corner tt --samples 10 --out build/signoff/drift_mismatch > /dev/null
	{ echo "# signoff sim $(EXTRA) drift_mismatch --corner tt --samples 10, pixel extracted"; \
	  for folder in build/signoff/drift_mismatch/spec/drift_mismatch/*/; do \
	    grep -E '^drift_pct = ' $$folder/command.log | sed "s/^/$$(basename $$folder) /"; \
	  done; } > runs/drift_mismatch.txt

# one row's frequency at 0, 25 and 50 fF over a grid of ratio codes, at the three corners, for the
# eight-row slot plan; about 40 CPU-minutes
slot-ranges: gds
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(EXTRA) slot_ranges --corner $$corner --out build/signoff/slot_ranges.$$corner > /dev/null & \
	done; wait
	set -e; { for corner in tt ss_cold ff_hot; do \
	  echo "# signoff sim $(EXTRA) slot_ranges --corner $$corner, pixel extracted"; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' build/signoff/slot_ranges.$$corner/spec/slot_ranges/$$corner/command.log; \
	done; } > runs/slot_ranges.txt.new
	mv runs/slot_ranges.txt.new runs/slot_ranges.txt

# the eight-row slot plan of wicapring/slots.py judged on those ranges, with its dead zones
slot-plan: venv
	{ echo "# $(PYTHON) tools/slot_plan.py, from runs/slot_ranges.txt"; $(PYTHON) tools/slot_plan.py; } > runs/slot_plan.txt.new
	mv runs/slot_plan.txt.new runs/slot_plan.txt

# the eight-row column's configuration alone
column8: gds
	signoff run signoff/column8.toml

clean:
	rm -rf build spec

# the edge counter: its testbench and reset test in Icarus around the model, and its flow through
# ORFS into build/flow
.PHONY: counter flow selftest-corners model-fault
counter: model
	signoff sim $(CONFIG) counter --corner tt

flow:
	flow/run.sh build/flow

# the self-test on the extracted pixel at the three corners; CI runs it at tt
selftest-corners: gds model
	rm -f runs/selftest.txt
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) selftest --corner $$corner --out build/signoff/selftest.$$corner > /dev/null & \
	done; wait
	set -e; for corner in tt ss_cold ff_hot; do \
	  { echo "# signoff sim $(CONFIG) selftest --corner $$corner, pixel extracted"; \
	    grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' build/signoff/selftest.$$corner/spec/selftest/$$corner/command.log; \
	  } >> runs/selftest.txt; \
	done

# every planted fault once, with the clean run of every row that the faults need (about an hour);
# the model fault's figures at each corner go to runs/model_fault.txt
model-fault: gds model
	-signoff run $(CONFIG) --only faults > build/faults.log 2>&1
	grep -q "faults" build/faults.log
	{ echo "# signoff run $(CONFIG) --only faults, fault copy_width, pixel extracted"; \
	  for corner in tt ss_cold ff_hot; do \
	    grep -E '^(code|error_pct(_c[0-9]+)?) = ' build/signoff/wicapring/faults/copy_width/run/spec/model/$$corner/command.log \
	      | sed "s/^/$$corner /"; \
	  done; } > runs/model_fault.txt

# finding R36: the two-row channel at ss_hot_low with row 0 at 37 fF and row 1 at 12 fF, where row 0's
# second harmonic lies 1.6 MHz from row 1's tone, and the analysis on its record; about 10 CPU-minutes
.PHONY: channel-r36
channel-r36: gds
	signoff sim $(EXTRA) channel --corner ss_hot_low_r36 --out build/signoff/channel_r36 > /dev/null
	{ echo "# signoff sim $(EXTRA) channel --corner ss_hot_low_r36 (ss, 1.08 V, 85 C, c0 = 37 fF, c1 = 12 fF), pixel extracted"; \
	  cat build/signoff/channel_r36/spec/channel/ss_hot_low_r36/run.log build/signoff/channel_r36/spec/channel/ss_hot_low_r36/post.log \
	    | grep -E '^[A-Za-z_][A-Za-z0-9_]* = '; \
	} > runs/channel_r36.txt.new
	mv runs/channel_r36.txt.new runs/channel_r36.txt
