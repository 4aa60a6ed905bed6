# wicapring verification

## Figures of the whole run

Every bench that holds a pixel starts the row from its operating point at full supply and raises
the ring's enable at 20 ns, except the startup bench, which starts from a 1 us supply ramp; the
benches measure from 0.15 us (mismatch from 0.1 us).

Other figures of the whole run of the [Results](../README.md#results):

- Drift, nine points: 1.04, 0.77 and 0.56% at tt (1.08, 1.20 and 1.32 V), 1.46, 1.26 and 1.03% at
  ss_cold, 0.85, 1.13 and 1.36% at ff_hot, with the mix at `MIX_NOM` = 5 and the trim at codes 34,
  45 and 25.
- Channel: the rings ran at 74.7 and 93.6 MHz at tt (59.5 and 74.7 at ss_cold, 91.8 and
  114.3 at ff_hot), with tones of 24.1 and 20.9 mV at the output. The column's margin over the
  column source's saturation voltage is 248, 371 and 92 mV, against the 50 mV of finding R8,
  taken from a spare column source whose column ramps slowly over the record, its current in
  50 ns means. The saturation point moves in 20 mV steps.
- Power: 1.52 mW with one ring at 99.2 MHz, of which the revised TIA takes about 1.35 mW.
  Startup: every run ended in the fundamental mode, within 0.02% of its reference run.
- Model: `model_error` 0.34, 0.24 and 0.71% (tt, ss_cold, ff_hot); at tt at the channel's codes the
  model's error moved by 0.124% (code 25) and 0.025% (code 50) between 0, 25 and 50 fF.
- Recovery at tt: row 0 stepped from 20 to 25 fF and was recovered as a change of 4.930 fF
  (0.070 fF short); the held row 1 read a false change of -0.082 fF. The absolute C_sen read
  20.13 and 30.54 fF in the baseline and 25.06 and 30.46 fF in the sample, at most 0.54 fF off.
- Eight-row column: all eight rows found at tt, the smallest tone 20.95 mV, tones within 212 ppm
  of their rings, 3.20 mW; margin 242, 362 and 102 mV with all eight on (see 'Eight-row column').
- Crosstalk: see 'Crosstalk'. Self-test, counter and flow: see [Self-test](design.md#self-test).

## CI time

The whole `.ci/run`, on a clean clone with an empty HOME on this 8-core machine, printed a CI wall
time of 1629 s (27.2 minutes) against the 45-minute budget, in the run of the
[Results](../README.md#results). The set-up (apt, the Python environment, tables, the 180 tests,
the GDS and the model) took about a minute. The three configurations then ran side by side: the
channel's rows ended at about 25 minutes and its planted faults at 27, the eight-row column's rows
at 25.8 minutes (its record was the last transient to end), and the pixel's configuration at
9 minutes (DRC 22 s, its slope rows 479 s). A second whole run on a clean clone, one commit later
with only the README's document list and a note's cross-reference changed, printed 1553 s (about
187 CPU-minutes) and the same figure for every row. A third, after the eight-row
record bench took its pins and ring edges from the shared helpers (the same deck, the same ring
frequencies on the earlier record), printed 1589 s and again the same figure for every row. The
last whole run, on a later commit that changed only documents (the README's run times and the
trim procedure of the datasheet and the design document), printed 1616 s, and every figure in
the tables of rows that `tools/datasheet.py` writes from it equals the committed one. The run
before the eight-row column joined CI, with the first TIA and analysis, printed 1773 s.

CPU minutes of each bench in the 1629 s run, read by a sampler run beside CI (not part of the
project) that took the CPU time of every process under the clone once a second (a process's last
second or less is not counted, so benches of very short runs read low), with when each bench ran,
in minutes from the start of CI:

| Bench | Configuration | Runs | CPU minutes | Longest run | From, to |
|---|---|---|---|---|---|
| crosstalk | wicapring | 3 corners | 56.8 | 21.3 (ff_hot) | 10.1 to 24.7 |
| slope | wicapring | 3 | 26.3 | 9.8 (ff_hot) | 1.0 to 6.0 |
| drift | wicapring | 3 corners, 3 supplies each | 17.9 | 2.2 (tt, 1.32 V) | 1.0 to 10.3 |
| pixel_slope | pixel | 3 | 14.7 | 5.4 (ff_hot) | 1.0 to 9.0 |
| model | wicapring | 3 | 13.6 | 5.5 (tt, with the channel's codes) | 12.7 to 17.9 |
| model, fault copy_width | wicapring | 3 | 13.5 | 5.6 (tt) | 24.9 to 27.1 |
| column8 (the eight-row record) | column8 | 1 (tt) | 13.0 | 13.0 | 1.0 to 25.8 |
| channel | wicapring | 3 | 8.8 | 3.3 (ff_hot) | 10.3 to 17.6 |
| mismatch | wicapring | 30 samples | 7.4 | 0.3 | 7.9 to 10.3 |
| recovery | wicapring | 1 (tt) | 5.9 | 5.9 | 17.9 to 21.9 |
| selftest | wicapring | 1 (tt) | 4.2 | 4.2 | 20.0 to 24.9 |
| jitter | wicapring | 3 | 3.7 | 1.3 (ff_hot) | 17.3 to 20.6 |
| startup | wicapring | 3 | 3.5 | 1.3 (ff_hot) | 10.7 to 16.1 |
| counter, fault count_not_cleared | wicapring | 1 | 1.8 | 1.8 | 24.9 to 25.7 |
| counter | wicapring | 1 | 1.7 | 1.7 | 16.1 to 17.3 |
| tuning | wicapring | 3 | 1.5 | 0.6 (ff_hot) | 1.0 to 3.5 |
| bias_loop, fault small_miller_cap | wicapring | 3 | 0.4 | 0.2 (tt) | 24.9 to 25.6 |
| power | wicapring | 1 | 0.4 | 0.4 | 10.2 to 10.7 |
| bias_loop | wicapring | 3 | 0.4 | 0.1 | 10.3 to 10.9 |
| column8_tia | column8 | 3 | 0.1 | | 1.0 to 1.2 |
| tia | wicapring | 3 | under 0.1 | | 10.2 |
| drc, the drc fault, signoff's own steps | pixel and all | | 1.8 | | 0 to 27.1 |

The run used about 198 CPU-minutes in 27 minutes on 8 cores, so the cores were about 90% busy and
the wall time follows the total; on a 2-core machine the same run would take about 100 minutes,
within CI's 120. signoff takes the rows in the specification's order, so the crosstalk, channel
and startup transients started at about 10 minutes, once the slope, drift and mismatch runs had
freed cores. The eight-row record started at once and, sharing the cores, took 24.8 minutes for
its 13.0 CPU-minutes (12.2 on an idle machine); it is the longest single transient and, with the
crosstalk bench at ff_hot (21.3 CPU-minutes), the critical path. The channel's three transients
cost 8.8 CPU-minutes against 13.6 in the run before, with the revised TIA.

Four plain decks run at reltol 1e-3 rather than the configuration's 1e-4: channel, startup, tuning
and mismatch, and so does the eight-row record. `make accuracy` (`runs/accuracy.txt`, made with
the first TIA) reruns each of the four decks' runs at both tolerances. Between them the channel's tones moved by at most 1.7%, its ring frequencies by 0.3%, the startup
settle time by 0.4%, the tuning row's top frequency by 1.0 to 1.2% (lower at 1e-3) and the sigma of
the mismatch row by 1% (0.527 against 0.532%, far inside the sampling error of 30 samples), for
0.4 to 0.5 of the CPU time (26.6 against 63.3 CPU-minutes over all the study's runs). The column margin's saturation point reads one 20 mV step
higher at ff_hot at 1e-3, 67 mV of margin against 89. The slope, drift, model, recovery, jitter
and crosstalk benches stay at 1e-4 and are not in the study: their figures are small differences of
frequencies (a 1 fF step is 0.5 to 0.8% of f, the crosstalk shifts 0.1 to 0.7%), against which the
0.3% that a ring's frequency moved between the tolerances in the channel's runs is too much. The channel deck also sets
`num_threads=1`, like every other deck, so that its runs do not take a second core for little.

## Crosstalk

The specification's crosstalk row takes a 90 MHz victim and a 110 MHz neighbour at 25 fF on one
column, and steps the neighbour's C_sen by 25 fF either way. `benches/crosstalk.py` trims both
rows (codes by proportion, then vref), and runs the reference (neighbour at 25 fF) and each step
as transients of their own, side by side, each from its own operating point. A
coarse run of each case gives the two rings' frequencies, from which the bench finds the slowest
beat p f_neighbour - (p+1) f_victim (p up to 22) and prints its period in victim cycles
(`beat_up_cycles`); each case then records 100 cycles plus one period of that beat (at most 60
cycles more). The shift is the largest difference between any 100-cycle window of the case and any
of the reference (`wicapring/windows.py`). Over one period of the beat the windows pass through
every relative phase of the two rings, so the figure does not depend on where one window falls
against that beat or on the phase at which the rings start. A beat slower than 60 cycles is
covered only in part: the record stops 60 cycles past the first window, the slowest beat that
review runs found to move a 100-cycle mean (near p = 22). The same bench with up to 200 cycles
past the first window (`make crosstalk-beat`, `runs/crosstalk_full_beat.txt`, the step up
recorded for 300 cycles at every corner, run with the first TIA) read 669.4, 311.3 and 531.0 kHz,
within 3 kHz of CI's figures of that TIA (669.4, 308.3 and 529.6 kHz), so the slow beats that CI's
records cut short hardly move a 100-cycle window. Their
periods are poorly defined: from the longer records the slowest beat of the step up came out at
128 and 1290 cycles at ss_cold and ff_hot, against 179 and 147 from CI's of that TIA. The spread of the reference's own windows is
printed too (`window_spread_reference_khz`). In the whole run of the [Results](../README.md#results), extracted pixels, the worst window of the step up moved the victim by 615.2, 326.6 and
567.8 kHz at tt, ss_cold and ff_hot, with the stepped neighbour 5.5, 5.7 and 7.6 MHz above it
(means 517.5, 230.1 and 428.2 kHz apart). The slowest beats in the cases' records were 41.5, 171.6
and 131.5 victim cycles, at orders 16, 16 and 12; from the coarse runs the bench could not rule out
a beat slower than 60 cycles, so each step up ran the 60 extra cycles, which hold all of the tt
beat and part of the ss_cold and ff_hot ones. The step down moved it by 42.0, 75.0 and 97.5 kHz,
and the reference's own windows spread over 40.0, 34.8 and 64.0 kHz. The row takes the worse of
the two steps, so it stands at 615.2 kHz against 100, out of reach, in
`signoff/pending`. Earlier benches that took one 100-cycle mean read 518.5, 925.7 and 364.0 kHz for
nearly the same circuit; such a mean moves with where its window falls against the beat.

The reset edge of the stepped neighbour's electrode pushes its charge through the saline within
R_s C_sen, and the 2.2 kOhm that the plates share turns it into a spike on the victim's electrode.
The victim's response to the shared node goes with C_sen / C_node, the same ratio that sets the
slope, so in this ring the pull and the slope rise together. Four attempts are recorded in
`doc/failures.md` ('The strong reset pulls the neighbour's victim'). The fourth, the ring-pair
study (`make ring-pair`, `runs/ring_pair.txt`), judges two rings
on ideal row currents on the shared saline, schematic with the drawn loads, the way the bench
judges a pair: the victim at 90 MHz and 25 fF, the neighbour trimmed so that alone at 50 fF it
runs 4 MHz above it, the worst 100-cycle window against the reference's. Today's ring locked to
its neighbour there at every corner (both at 92.1 to 92.5 MHz). A clamp on the electrode (a
1u/0.13u PMOS opened once x3 has fallen) with a soft reset through a limiter of 4 I_D pulled 186
to 212 kHz at a least slope of 412 kHz/fF, the same with a 10 fF plate 223 to 434 kHz at 469, and
with a 2 I_D limiter 159 to 225 kHz at 334. Over the pairs that did not lock the pull follows
A (S_50 / 424)^n, with A = 235, 289 and 192 kHz and n = 2.6, 1.5 and 1.5 at tt, ss_cold and
ff_hot, S_50 being the slope at 50 fF, so 60 kHz would take a slope near 150 to 250 kHz/fF. No
variant reaches a least slope of 420 kHz/fF with a pull of 60 kHz, so the ring and the pixel stay
as they are. Levers outside the pixel, none simulated here: a lower shared
solution resistance (a grounded counter electrode exposed between pixels), adjacent rows kept at
least about 16 MHz apart, or adjacent rows read in alternate records.

## Eight-row column

The eight-row column is judged by `signoff run signoff/column8.toml` (kind models, with limits of
the project's own in `signoff/column8.limits.toml`, which are never eased once set). Its rows:

- `column8_margin`, `column8_tia_gain`, `column8_tia_bandwidth`, `column8_tia_phase_margin` at
  tt, ss_cold and ff_hot, from `benches/column8_tia.sp`: eight column sources (schematics, their
  gates static), the bleed, the TIA, the 1 pF column and the 250 fF load, with a spare source on
  its own swept column for the stack's saturation voltage. The margin is taken with all eight on,
  the column's lowest point, and each TIA figure is the worse of no source on and all eight on
  (finding R41). All eight on is the largest current that the column can carry, so it bounds the
  column's mean current with the rings running from above. The phase margin is the two-port return ratio of a copy of the whole column.
- `column8_rows_found`, `column8_tone`, `column8_tone_error` and `column8_power` at tt, from
  `benches/column8.py`: all eight rows with their bias networks and the extracted pixel at their
  slot codes, the electrodes at a fixed pattern, one record of the TIA output through the
  project's analysis with each ring's own frequency as its count.

The TIA was revised for the eight sources. The recorded column run of the first TIA
(`make column-rows`, `runs/column_rows.txt`) gave with all eight on a margin of 42 mV, 1501 Ohm at
ss_cold and 60 MHz at ss_hot_low, and a column bleed of 80 uA left 194 MHz. With all eight on the
output rises by about 0.42 V, which took the PMOS load out of saturation at 1.08 V; with the bleed
and no source on the output falls by about 0.2 V, which took the input device near triode at
ff_hot_reswcs. The revised TIA has a 400u/0.5u load at 1.1 mA, whose saturation voltage is about
0.2 V, with its bias line bypassed by 6.7 pF of gate, a 48u/0.13u input at 1.2 mA and 11 squares of
rppd. The bleed is a 7.5x PMOS copy of an ibias copy, 75 to 89 uA over the supply, inside the 60
to 95 uA over which the TIA keeps 300 MHz. `make column8-tia-crossings` (`runs/column8_tia.txt`)
runs the column8_tia bench at the three corners and the five crossings:

| Corner | Margin (mV) | Gain, idle / eight on (Ohm) | Bandwidth (MHz) | Phase margin (deg) | TIA and bleed (mW) |
|---|---|---|---|---|---|
| tt | 242 | 2600 / 2617 | 460 / 425 | 72.5 / 69.5 | 1.50 |
| ss_cold | 362 | 2876 / 2821 | 458 / 391 | 68.9 / 72.7 | 1.22 |
| ff_hot | 102 | 2310 / 2372 | 438 / 443 | 78.2 / 70.0 | 1.78 |
| ss_hot_low | 220 | 2867 / 2828 | 406 / 352 | 73.3 / 74.9 | 1.26 |
| ff_hot_low | 114 | 2307 / 2344 | 433 / 414 | 77.3 / 72.2 | 1.36 |
| ss_cold_resbcs | 364 | 2355 / 2321 | 525 / 466 | 66.0 / 68.5 | 1.22 |
| ff_cold | 241 | 2343 / 2370 | 523 / 489 | 71.5 / 67.4 | 1.80 |
| ff_hot_reswcs | 99 | 2777 / 2907 | 329 / 387 | 85.7 / 71.8 | 1.79 |

The specification's TIA rows are judged the same way on the two-row channel's current (no source,
and two sources' 40 uA on the column), without the bleed, and the crossings run again with the
revised TIA (`make crossings`, `runs/crossings.txt`): 2345 Ohm, 419 MHz and 63.1 deg at worst, a
column margin of 91 mV (ff_hot_reswcs) and tones of 19.6 mV or more.

The slot plan (`wicapring/slots.py`) is judged by `tools/slot_plan.py` on each row's measured
range, and the datasheet gives its codes, ranges, harmonics and dead zones ('Eight-row column').
The record's length follows from the plan: at the record's pattern the closest tone and band are
4.2 MHz apart at worst (ss_cold) after half a code step on each side, so the analysis needs a
record of 2/g = 0.48 us, and the 0.85 us record holds that with room.

At tt the record bench found all eight rows, with the smallest tone at 20.95 mV, the largest
difference between a tone and its ring's mean frequency over the record at 212 ppm (row 6 at
162.0 MHz) against the row's 400 ppm, and 3.20 mW for the column with every row running
(`signoff sim signoff/column8.toml column8 --corner tt`, the datasheet's 'Record'). The 400 ppm is
0.1 fF at the specification's least slope (400 kHz/fF at 100 MHz), a tenth of the recovered
change's 1 fF. Most of the difference is the rings' own: they pull each other through the shared
supply, bias and column, and a ring's frequency moved by 85 to 780 ppm between the quarters of a
1 us record (period sequences from that run's ring outputs), which the analysis's window and a
plain count weigh differently.

The record's transient was measured before it joined CI, with nothing else running: 15.5
CPU-minutes for a 1 us record (8 of 8 rows, 275 ppm, 3.20 mW) and 12.2 for the 0.85 us record, so
the 0.85 us record is within the 15 CPU-minutes that CI allows it (finding R42) and runs in CI at
tt with all eight rows. The margin and TIA rows run at every corner and cost little.

## Period jitter

The jitter row is an estimate from `.noise`, because ngspice has no periodic noise analysis and
its devices make no noise in a transient. `benches/jitter.py` trims a pixel at 25 fF to 100 MHz
(the ratio code by proportion, then vref), runs one transient of the extracted pixel on its row,
and cuts each period into the ring's fourteen events. An event is a node leaving its rest level by
5% of its swing, and each window runs from one event to the next, so the windows fill the period.
Six windows are slow rises, each node charged by its own starving PMOS at I_D. Five are falls
through a trip NMOS whose gate is still rising (x1, x3, x4 and x5 with their starving NMOS, and
detect through the detector NMOS). The reset inverter follows detect while detect still charges at
I_D, so the reset's fall counts as part of detect's rise. The reset's rise and the electrode's
reset run on unstarved devices and are left out (0.28 to 0.34 ns of the period).

A charge error q on a node moves the next event by q/I, where I is the node's current as its
window ends (I_D on a rise, and on a fall the final slew against the rise's). For white current
noise S over a window t this adds S t / (2 I^2), and in general each edge's own spectrum is
weighed by t^2 sinc^2(pi f t). The row current's noise is common to every edge, so it moves the
whole period. We take it from one `.noise` of the probe currents summed with the weights t/I,
averaged over the period (sinc^2(pi f T)). Both parts leave out the mean of a record of 10,000
periods (1 - sinc^2(pi f T_rec)), so flicker noise counts from about 10 kHz up, and the two parts
add in quadrature.

The noise runs hold copies of the ring's starving PMOS, trip NMOS and starving NMOS, taken from
`spice/ring.spice`, at the levels that their edges pass through in the transient, on the vp and
vn lines of the schematic bias network. The pixel stays out of these runs, so the lines carry the
ring's own six PMOS and four NMOS gates. The electrode's rise also takes the saline's noise through
C_sen. The bench stops if the bank's rsil and rhigh make no noise in `.noise`.

| Corner | I_D | Rise windows | Fall windows | Uncorrelated | Correlated | Bank's part | Period jitter |
|---|---|---|---|---|---|---|---|
| tt | 9.70 uA | 6.47 ns | 3.25 ns | 10.77 ps | 6.28 ps | 1.07 ps | 12.46 ps |
| ss_cold | 10.25 uA | 6.90 ns | 2.72 ns | 10.03 ps | 6.96 ps | 1.22 ps | 12.21 ps |
| ff_hot | 9.61 uA | 5.89 ns | 3.80 ns | 11.82 ps | 4.98 ps | 0.87 ps | 12.83 ps |

These figures are the jitter bench's in the whole run of the [Results](../README.md#results) (codes 45, 61 and 35, vref
198.7 to 201.8 mV, 99.85 to 100.42 MHz), about 1.5 CPU-minutes a corner.

The estimate misses the 5 ps stretch row by about 2.5 times at every corner. The breakdown by
edge and by device that follows comes from the bench's runs before the mirror's cascodes, whose
totals (12.40 to 12.98 ps) were within 0.6 ps of these. At about 10 uA each slow rise alone adds 2.8 to 5.9 ps, the electrode's the most because its window is the longest
(2.2 to 2.9 ns). The fall of x3 adds 4.1 to 5.4 ps, because its trip NMOS hangs on the slowly
rising electrode and the fall runs on about I_D for 1.0 to 1.5 ns. With gm/I_D fixed, the white
part of an edge goes as 1/sqrt(I_D) at a given frequency, so 5 ps would take about six times the
row current and node capacitance, which was not tried. A breakdown of the tt noise run by device puts about half of the correlated part in
the row diodes and the copy between them, a third in the master and its ratio outputs, an eighth
in the OTA and 3% in the bank's resistors. Noise that a node takes after its window ends also
moves later events a little and is not counted.

## Recorded runs

These runs are kept outside CI. Each has its make target, named in the table (`make recorded`
repeats ring-sweep, ring-drift, startup-slow, rbank-tc and counter-clock). Their figures are kept in `runs/`, each
file headed by the command that made it. The crossings run (`make crossings`) was made again with
the revised TIA and the decks as CI runs them (channel, startup and tuning at reltol 1e-3);
`make accuracy` and `make column-rows` were made with the first TIA and are not run again. Runs of
the ring alone (sweep, drift, study, pull, reset, pair) do not hold the TIA.

| Run | File | Result |
|---|---|---|
| Ring topology study, each candidate alone on an ideal row current, 18 fF plate, three corners | `runs/ring_study.txt` | least slope at 50 fF 466 kHz/fF with 4 fF loads (438 with 6 fF, 212 for single-threshold stages everywhere); the 110 MHz neighbour stepped to 50 fF lands at 94.8 MHz or more; TC at constant current -214 to -304 ppm/K over the nine points |
| Victim pull through the shared saline for four electrode resets, tt | `runs/ring_pull.txt` | 1022 kHz with the chosen reset, 195 kHz with a reset starved at 8 I_D, 250 kHz with a 0.3 um reset, -2 kHz with a 0.3u/1u reset whose slope is too low |
| Electrode resets and ring loads with the drawn plate and wiring, slope and pull at the three corners (`make ring-reset`) | `runs/ring_reset.txt` | starved resets pull 30 to 218 kHz at least slopes of 290 to 389 kHz/fF; a 0.3 um reset 27 to 62 kHz at 364; the 1 um reset 88 to 163 kHz with 2 fF MIMs (slope 399) and 269 to 438 kHz without them (slope 422); the stepped neighbour lands 6.6 to 10 MHz from the victim in every case |
| Ring frequency and electrode swing against C_sen, 0 to 60 fF, code 45, three corners, first revised ring with 2 fF MIM loads, schematic | `runs/ring_sweep.txt` | at tt 128.5 MHz at 0 fF to 88.5 MHz at 60 fF, local slope 994 to 442 kHz/fF at this fixed bias; the electrode resets to within 7.6 mV of vss at every point and rises to 0.91 to 1.18 V; ss_cold and ff_hot in the file |
| Ring drift at constant current (7.5 uA), three corners at 1.08 and 1.32 V, first revised ring with 2 fF MIM loads, schematic | `runs/ring_drift.txt` | -273 and -350 ppm/K at tt, -234 and -302 at ss, -352 and -429 at ff (1.08 and 1.32 V), a band of 195 ppm/K over the six points, which the mix code and the mirror's own TC centre |
| Highest ring frequency (code 127, 0 fF) for the self-test counter, pixel extracted (`make counter-clock`) | `runs/counter_clock.txt` | 194.1 MHz at ss_cold, 228.6 MHz at tt and 1.08 V, 249.9 MHz at ff, 1.08 V and 85 C, and 302.7 MHz at ff, 1.32 V and -20 C with res bcs, the fastest; the flow's ring clock is constrained 20% above it, at 365 MHz (finding R25) |
| Self-test at the three corners, pixel extracted (`make selftest-corners`) | `runs/selftest.txt` | counts of 41, 33 and 47 against 40.92, 33.31 and 47.00 expected from the ring on `tap` (204.6, 166.6 and 235.0 MHz) at tt, ss_cold and ff_hot, at most 0.31 count apart; `done` high and `stopped` low at each |
| Model fault at the three corners (`make model-fault`) | `runs/model_fault.txt` | the copy widened from 4 to 4.4 um lifts the model's error to 8.52, 8.93 and 8.09% at tt, ss_cold and ff_hot (the row's limit is 2%) |
| Column margin and TIA with 0 to 8 column sources on, without and with a column bleed, six corners, schematic, the first TIA (`make column-rows`) | `runs/column_rows.txt` | with all eight on, 42 mV of margin, 1501 Ohm and 60 MHz at worst; with an 80 uA bleed 73 mV, 2401 Ohm and 194 MHz (see 'Eight-row column') |
| The channel, startup, tuning and mismatch decks at reltol 1e-3 and 1e-4, every corner and sample, pixel extracted, other blocks schematic, the first TIA (`make accuracy`) | `runs/accuracy.txt` | rows' figures within 1.7% (tone_min at ff_hot 18.91 against 19.24 mV, tuning_high 164.7 against 166.4 MHz, startup 1.042 against 1.042 us, f0_sigma 0.527 against 0.532%); col_margin_mv at ff_hot 67 against 89 mV; 26.6 against 63.3 CPU-minutes |
| Crosstalk bench with up to 200 cycles past each first window, three corners, pixel extracted (`make crosstalk-beat`) | `runs/crosstalk_full_beat.txt` | the step up recorded for 300 cycles moved the victim's worst 100-cycle window by 669.4, 311.3 and 531.0 kHz at tt, ss_cold and ff_hot, against 669.4, 308.3 and 529.6 kHz with CI's 60 cycles; the step down and the reference, whose slowest beats needed 10 to 31 extra cycles, ran as in CI |
| Crosstalk bench's alone and near cases, three corners, pixel extracted (`make crosstalk-cases`) | `runs/crosstalk_cases.txt` | with the neighbour stopped, the victim's worst 100-cycle window sat 71.2, 55.7 and 41.2 kHz from the reference's windows (neighbour running at 25 fF, 20 MHz away; means 47.1, 36.3 and 38.4 kHz apart) at tt, ss_cold and ff_hot, and the reference's own windows spread over 48.1, 35.4 and 53.8 kHz; with the neighbour at the code that lands it on the victim (0.31, 0.30 and 0.12 MHz apart) the worst window moved 845, 824 and 1109 kHz |
| Drift bench on ten fixed-seed mismatch samples, tt, 1.20 V, pixel extracted (`make drift-mismatch`) | `runs/drift_mismatch.txt` | 0.52 to 2.08% against the 3% row; the trim took codes 33 to 38, and the drift rose with the code (0.52 to 0.82% at 34, 2.08% at 38) |
| Bank resistance and TC for every mix code, tt, ss_cold, ff_hot | `runs/rbank_tc.txt` | R0 20.00 kOhm at tt for every code, TC steps at most 122 ppm/K |
| Start-up from a 20 us ramp at ss_cold (finding R2), first ring | `runs/startup_slow.txt` | the ring settled within 1% of its final 72.3 MHz at 19.6 us of the 20 us ramp; not run again with the revised ring |
| Block benches at the four crossings, pixel extracted, the revised TIA (`make crossings`) | `runs/crossings.txt` | every row of these benches holds at all four crossings: tuning 3.76 to 7.66 MHz at code 1 and 153.4 to 217.9 MHz at code 127 (153.4 at ss, 1.08 V, 85 C is the least margin of the tuning row), tone_min 19.6 to 25.1 mV, column margin 91 to 372 mV (91 mV at ff with res wcs and 85 C, against R8's 50 mV), TIA 2345 Ohm, 419 MHz and 63.1 deg at worst (the worse of no current and two sources), bias loop 68.7 deg and 0.34 mV of loop error at worst, startup within 1.05 us in the fundamental mode |
| The eight-row column's TIA and margin, three corners and five crossings, schematic (`make column8-tia-crossings`) | `runs/column8_tia.txt` | see 'Eight-row column': margin 99 mV, 2307 Ohm, 329 MHz and 66.0 deg at worst over the eight corners, the worse of no source and all eight on, with the bleed |
| One row's frequency at codes 16 to 127 and 0, 25 and 50 fF, three corners, pixel extracted (`make slot-ranges`) | `runs/slot_ranges.txt` | at 25 fF, code 16 runs at 44.7, 34.6 and 57.1 MHz and code 127 at 204.3, 166.2 and 234.6 MHz at tt, ss_cold and ff_hot; a range over 0 to 50 fF spans 1.25 to 1.40 |
| The eight-row slot plan judged on those ranges (`make slot-plan`) | `runs/slot_plan.txt` | codes, ranges and harmonics at each corner, clearances at the baseline and the record's pattern, dead zones; the datasheet's 'Eight-row column' |
| Finding R36's crossing: the two-row channel at ss, 1.08 V, 85 C with 37 and 12 fF (`make channel-r36`) | `runs/channel_r36.txt` | rings at 48.250 and 94.873 MHz, tones read at 48.244 and 94.869 MHz (23.4 and 30.9 mV) with row 0's second harmonic 1.62 MHz from row 1's tone |
| Ring pairs at a 4 MHz landing on the shared saline, today's ring and three variants with a clamp and gentler resets, three corners, schematic, ideal row currents (`make ring-pair`) | `runs/ring_pair.txt` | see 'Crosstalk': today's ring locks, and the variants pull 159 to 434 kHz at least slopes of 334 to 469 kHz/fF |
| Two abutted drawn pixels | `runs/plate_pair.txt` | Magic extracts no capacitor between the two plates across the grounded guard, so the two-pixel benches keep the kit's sidewall figure of 0.76 fF |

The crossings of the specification's ranges are corners of `runs/extra.toml`: ss and ff at
1.08 V and 85 C (`ss_hot_low`, `ff_hot_low`), ss with res bcs at -20 C (`ss_cold_resbcs`) and ff
with res wcs at 85 C (`ff_hot_reswcs`). `make crossings` runs the shortest bench of each block
(bias_loop, tia, tuning, startup and channel, the same decks as in CI) once at each of them, side
by side, and writes every figure to `runs/crossings.txt`.
