# wicapring

wicapring is a capacitance-to-frequency readout channel for a CMOS capacitive biosensor imager, in
IHP SG13G2 at 1.2 V. Each pixel is a five-stage current-starved ring oscillator whose frequency
falls as the capacitance on its passivated electrode rises. Each row has its own bias network, so
the pixels of a column run in their own frequency slots. A gated cascode source in each pixel
puts its ring's square wave on the shared column, and one resistive-feedback TIA turns the summed
current into a voltage for an FFT.

Each slow edge of the ring starts from vss and ends where the next stage's trip NMOS begins to
carry the row current, a gate voltage measured from vss, so the ring's TC at constant current
hardly moves with the supply. The sensed stage resets its electrode straight to vss through a
buffered detector, so the electrode's series resistance costs slope on one edge only.

The starving current is set by forcing an external reference (vref, 0.20 V) across a resistor
bank that mixes rsil (+3100 ppm/K) and rhigh (-2300 ppm/K). The mix code sets the bank's
temperature coefficient so that the falling current cancels the ring's own drift at constant
current. This is what sets the design apart from a single-resistor bias, which only corrects over
a narrow range.

```
 vref --+   per row r (bias)                                     per pixel (row r, this column)
        |  +---------+  gate  +---------------------------+ vp_r, vn_r +--------+ ring +--------+
        +->| bias_ota|------->| mirror_bank               |----------->|  ring  |----->| colsrc |--+
           |(Miller) |<--+    | pass NMOS, PMOS master,   |            | 5-stage|      | gated  |  |
 ibias --->| tail    |   |    | binary outputs, vp/vn     | en_r ----->| starved|      | cascode|  |
           +---------+   |    +---------------------------+ sel_r ---->|  tap --+--> tap (self-test line)
                         |     src | ratio_r[6:0]                      +---+----+      +--------+  |
                         |   +-----+------+                      electrode_r (TopMetal2 plate)    |
                         +---| bias_rbank |<- mix_r[4:0]                                   col (1 pF)
                             | rsil+rhigh |                                               +------+ |
                             +------------+                ibias master, TIA bias ------> | tia  |<+
                                                                                          |  Rf  |--> out
                                                                                          +------+
```

## Results

The figures below are printed by `signoff run signoff/wicapring.toml` and
`signoff run signoff/pixel.toml` in a whole `.ci/run` on a clean clone, at the three corners of the specification: tt
(1.20 V, 27 C), ss_cold (ss, 1.08 V, -20 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V,
85 C, bcs). Every bench that holds a pixel simulates the drawn pixel's extraction (capacitance
only, Magic through `signoff`), with the bias network, mirror bank and TIA as schematics; the
netlist column says which. Rows not met stand in `signoff/pending`. Every bench except the
startup bench's first run starts the row from its operating point at full supply and raises the
ring's enable at 20 ns. In scratch runs at the three corners (`doc/failures.md`) the ring was then
within 0.01% of its final frequency 110 ns later, and the benches measure from 0.15 us (mismatch from 0.1 us). The startup bench starts from a 1 us supply
ramp.

| Row | Limit | Netlist | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| tuning_low, f at code 1, 25 fF | <= 15 MHz | pixel extracted | 4.49 | 3.13 | 7.21 | met |
| tuning_high, f at code 127, 25 fF | >= 150 MHz | pixel extracted | 203.8 | 163.1 | 234.8 | met |
| slope, least df/dC over 0 to 50 fF at 100 MHz | >= 400 kHz/fF | pixel extracted | 478.4 | 492.8 | 448.4 | met |
| pixel_slope, the same on the drawn pixel alone | >= 400 kHz/fF | extracted | 482.4 | 497.2 | 452.8 | met |
| drift, trimmed 80 MHz pixel, -20 to 85 C, worst of 1.08, 1.20, 1.32 V | <= 3% | pixel extracted | 1.04 | 1.67 | 1.67 | met |
| f0_sigma, two pixels on one bias, 30 samples | <= 2% | pixel extracted | 0.555 | | | met |
| crosstalk, 90 MHz victim, neighbour steps 25 fF either way | <= 100 kHz | pixel extracted | 518.5 | 925.7 | 364.0 | missed |
| tia_gain | >= 2000 Ohm | schematic | 2724 | 3003 | 2446 | met |
| tia_bandwidth | >= 250 MHz | schematic | 439 | 421 | 450 | met |
| tia_phase_margin | >= 55 deg | schematic | 69.5 | 68.2 | 71.4 | met |
| power, one pixel near 100 MHz, TIA, tap selected | <= 3.5 mW | pixel extracted | 1.09 | | | met |
| channel_typ and channel, smaller tone at the output | >= 10 mV | pixel extracted | 21.5 | 22.8 | 19.2 | met |
| bias_loop_pm, worst of 32 mix codes | >= 55 deg | schematic | 73.5 | 77.0 | 68.8 | met |
| startup, settle from a 1 us ramp | <= 2 us | pixel extracted | 1.01 | 1.01 | 1.00 | met |
| model_error, counter, flow rows | | | | | | not built |
| jitter (stretch), period jitter at 100 MHz, 25 fF, estimated from .noise | <= 5 ps | pixel extracted, noise on schematic devices | 12.57 | 12.40 | 12.98 | missed (stretch) |

The drift row's nine points are 1.04, 0.61 and 0.77% at tt (1.08, 1.20 and 1.32 V), 1.67, 1.24
and 0.87% at ss_cold, and 0.94, 1.35 and 1.67% at ff_hot, with the mix code at `MIX_NOM` = 6 and
the trim at codes 34, 45 and 24.

Other figures of the same run: the channel's column margin over the column source's saturation
voltage is 226, 352 and 86 mV, against the 50 mV of finding R8. The margin is taken from a spare
column source whose column ramps slowly over the record, its current in 50 ns means, because the
rings' edges ripple the shared ibias line (an earlier bench that read the current at one instant
gave 135 to 208 mV at ff_hot, `doc/failures.md`). The power run's ring ran at 99.5 MHz, and every
startup ended in the fundamental mode (its reference run agrees within 0.013%).

The crosstalk row takes the worse of the step up and the step down. Each case is a transient of
its own, with the neighbour's capacitance held, and the victim's shift is taken against a
reference transient with the neighbour at 25 fF. The step up moved the victim by 518.5, 925.7 and
364.0 kHz at tt, ss_cold and ff_hot, with the stepped neighbour 5.3, 4.0 and 7.6 MHz above it; the
step down moved it by 55.8, 32.4 and 34.7 kHz. The alone and near cases are a recorded run
(`make crosstalk-cases`, below). The electrode's reset edge pulls the victim through the shared
saline, and no ring studied holds the slope rows and this row together (`doc/failures.md`, three
attempts), so the row stays in `signoff/pending` with this best figure. The figure moves with
where the trim lands and with how the bench takes it: the earlier bench, which stepped the
neighbour inside one transient after a supply ramp, read 538.4, 924.4 and 527.9 kHz for the same
circuit.

That whole `.ci/run` on a clean clone (empty HOME) ended with SIGNOFF PASS for the pixel and
SIGNOFF OPEN for the channel, and printed a CI wall time of 2321 s (38.7 minutes) on 8 cores,
within the 45-minute budget (2068 and 2258 s in the two whole runs before, with the same figures). The two configurations run side by side. The crosstalk, channel and
startup rows come last in the specification's order, and their runs (the crosstalk reference and
two steps side by side at each corner, and the 2 us channel record) set the end of the run.

## Running it

Two commands on a fresh machine, from the project's root. The first runs the main job, the whole
channel at the typical corner (two rows, the TIA, 2 us of the output and its FFT):

    signoff sim signoff/wicapring.toml channel --corner tt

The second passes the tests and the whole sign-off, and is what CI runs:

    make test check

The project needs the sign-off command `signoff`, installed on this machine, with ngspice 45 and
the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run` judges every row of the specification at every
corner, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
all that failed is listed in `signoff/pending`, which CI prints. CI (`.ci/run`) installs `make`
and a Python environment with pinned numpy, pytest and gdstk, builds the sizing tables, and then
runs `make test check`, which draws the pixel (`make gds`, KLayout's PCells through
`$PYTHON_EXE`) and runs `signoff run` on every configuration in `signoff/` side by side: the channel
(`wicapring.toml`, kind models) and the drawn pixel (`pixel.toml`, kind analog).

Other targets: `make tables` writes gm/ID and starved-stage delay tables to `build/tables/`,
`make bench BENCH=tia CORNER=ss_cold` runs one bench at one corner, `make recorded` repeats
the runs kept outside CI (below), and `make crossings` runs the block benches at the crossings.

## Blocks

| Cell | File | Function |
|---|---|---|
| `bias_ota` | `spice/bias_ota.spice` | Two-stage Miller OTA with a PMOS input pair and cascoded second stage, forcing vref on the bank |
| `bias_rbank` | `spice/bias_rbank.spice` | Complementary rsil and rhigh segments, one bypass switch of each pair on, R0 = 20 kOhm for every `mix` code |
| `mirror_bank` | `spice/mirror_bank.spice` | Pass NMOS, 48-unit PMOS master at I_ref = vref/R0, binary outputs of code/48 I_ref, `vn` row diode, cascoded copy into the `vp` diode, MIM decoupling |
| `ring` | `spice/ring.spice` | Five stages, each a starving PMOS at I_D against a trip NMOS (W/L 1) onto a 4 I_D starving NMOS, with a NAND enable in stage 1; the sensed stage resets the electrode to vss through a detector and inverter; the other four nodes carry only their drawn wiring (3 to 6 fF); buffer and tri-state self-test tap |
| `colsrc` | `spice/colsrc.spice` | 20 uA cascode NMOS source steered between the column and a dump to vdd |
| `tia` | `spice/tia.spice` | Current-biased NMOS common-source TIA with an rppd feedback resistor, and the `ibias` master diode |

`spice/bias.spice`, `spice/pixel.spice` and `spice/wicapring.spice` instantiate the leaves for
one row's bias, one pixel and the two-row column. The `ibias` pin lands on the master diode in
`tia`, and its gate line is distributed to every OTA tail and column source.

## Ports of `wicapring`

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | in | 0.20 V reference (0.18 to 0.22 V), shared by all rows |
| ibias | in | 10 uA into the pin |
| en0, en1 | in | Row enable, static |
| sel0, sel1 | in | Puts the row's ring on the self-test line `tap` |
| mix0_[4:0], mix1_[4:0] | in | Resistor mix, static, `MIX_NOM` on every die |
| ratio0_[6:0], ratio1_[6:0] | in | Mirror ratio code/48, trimmed per die at 27 C and 1.20 V |
| electrode0, electrode1 | analog | Electrode plates |
| tap | out | Self-test line to the edge counter |
| out | out | TIA output, into 250 fF |

## Resistor mix and trim

The bank holds five complementary pairs of equal rsil and rhigh segments. Each mix bit puts its
rsil segment in and bypasses the rhigh one, or the other way round, so exactly one switch of each
pair conducts in every code, and R0 stays at 20.00 kOhm (within 0.04%) while the TC steps by
about 113 ppm/K from -1012 ppm/K (code 0) to +2503 ppm/K (code 31) at tt. The table of every code
at three corners is `runs/rbank_tc.txt` (`make rbank-tc`).

The ring alone on an ideal row current has a TC of -214 to -304 ppm/K at the nine process and
supply points, a band of 91 ppm/K (`runs/ring_study.txt`, `make ring-study`). The row adds the
mirror's own terms, and the copy of I_D into the vp diode is cascoded so that its ratio's TC does
not follow the supply. Drift runs at the nine points with each mix code tried are in
`doc/failures.md`. `MIX_NOM` = 6 (-331 ppm/K at tt) is the minimax of those runs, made on the
schematic pixel with its 2 fF ring loads: the worst deviation was 1.70% at ss_cold and 1.08 V, and
one code either way raised it to about 2.2%. With the extracted pixel the same code gives 1.67% at
worst (ff_hot, 1.32 V, in the CI run of the Results). It is one code for every die, with no rule
from the trim (`wicapring/bench.py` and the mix pins of every deck).

The ratio code is trimmed per die at 27 C and 1.20 V by proportion: one transient at a first
guess, the code scaled by the frequency ratio, and a confirming run. In the CI run of the Results an 80 MHz
pixel trimmed to code 34 at tt, 45 at ss_cold and 24 at ff_hot, where one LSB is 2.2 to 4.2%. Where a row sets the bias
for a frequency (slope), vref is then scaled within 0.18 to 0.22 V until the frequency is within
0.3%. Trim steps run at reltol = 1e-3 because they only choose a code, and every judged figure
comes from a run at reltol = 1e-4.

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
| tt | 9.71 uA | 6.46 ns | 3.24 ns | 10.75 ps | 6.51 ps | 1.11 ps | 12.57 ps |
| ss_cold | 10.20 uA | 6.93 ns | 2.73 ns | 10.07 ps | 7.24 ps | 1.25 ps | 12.40 ps |
| ff_hot | 9.56 uA | 5.91 ns | 3.81 ns | 11.88 ps | 5.23 ps | 0.90 ps | 12.98 ps |

These figures come from `signoff sim signoff/wicapring.toml jitter --corner CORNER` (codes 45, 61
and 34, vref 201.3 to 201.7 mV, 99.91 to 100.07 MHz), not yet from a CI run. Each corner took
about two CPU-minutes.

The estimate misses the 5 ps stretch row by about 2.5 times at every corner. At about 10 uA each
slow rise alone adds 2.8 to 5.9 ps, the electrode's the most because its window is the longest
(2.2 to 2.9 ns). The fall of x3 adds 4.1 to 5.4 ps, because its trip NMOS hangs on the slowly
rising electrode and the fall runs on about I_D for 1.0 to 1.5 ns. With gm/I_D fixed, the white
part of an edge goes as 1/sqrt(I_D) at a given frequency, so 5 ps would take about six times the
row current and node capacitance, which was not tried. A breakdown of the tt noise run by device puts about half of the correlated part in
the row diodes and the copy between them, a third in the master and its ratio outputs, an eighth
in the OTA and 3% in the bank's resistors. Noise that a node takes after its window ends also
moves later events a little and is not counted.

## Recorded runs

These runs are kept outside CI and repeated with `make recorded` (and `make ring-study`,
`make ring-pull`, `make ring-reset`, `make crossings`, `make plate-pair`, `make crosstalk-cases`,
`make drift-mismatch`). Their figures are kept in `runs/`, each
file headed by the command that made it.

| Run | File | Result |
|---|---|---|
| Ring topology study, each candidate alone on an ideal row current, 18 fF plate, three corners | `runs/ring_study.txt` | least slope at 50 fF 466 kHz/fF with 4 fF loads (438 with 6 fF, 212 for single-threshold stages everywhere); the 110 MHz neighbour stepped to 50 fF lands at 94.8 MHz or more; TC at constant current -214 to -304 ppm/K over the nine points |
| Victim pull through the shared saline for four electrode resets, tt | `runs/ring_pull.txt` | 1022 kHz with the chosen reset, 195 kHz with a reset starved at 8 I_D, 250 kHz with a 0.3 um reset, -2 kHz with a 0.3u/1u reset whose slope is too low |
| Electrode resets and ring loads with the drawn plate and wiring, slope and pull at the three corners (`make ring-reset`) | `runs/ring_reset.txt` | starved resets pull 30 to 218 kHz at least slopes of 290 to 389 kHz/fF; a 0.3 um reset 27 to 62 kHz at 364; the 1 um reset 88 to 163 kHz with 2 fF MIMs (slope 399) and 269 to 438 kHz without them (slope 422); the stepped neighbour lands 6.6 to 10 MHz from the victim in every case |
| Ring frequency and electrode swing against C_sen, 0 to 60 fF, code 45, three corners, first revised ring with 2 fF MIM loads, schematic | `runs/ring_sweep.txt` | at tt 128.5 MHz at 0 fF to 88.5 MHz at 60 fF, local slope 994 to 442 kHz/fF at this fixed bias; the electrode resets to within 7.6 mV of vss at every point and rises to 0.91 to 1.18 V; ss_cold and ff_hot in the file |
| Ring drift at constant current (7.5 uA), three corners at 1.08 and 1.32 V, first revised ring with 2 fF MIM loads, schematic | `runs/ring_drift.txt` | -273 and -350 ppm/K at tt, -234 and -302 at ss, -352 and -429 at ff (1.08 and 1.32 V), a band of 195 ppm/K over the six points, which the mix code and the mirror's own TC centre |
| Highest ring frequency (code 127, 0 fF, 1.08 V) for the self-test counter, pixel extracted | `runs/counter_clock.txt` | 190.8 MHz at ss_cold, 226.9 MHz at tt and 1.08 V, 249.0 MHz at ff, 1.08 V and 85 C; a ring-clock constraint 20% above the highest is 299 MHz, so the counter's divide-by-4 prescaler needs no change (finding R23) |
| Crosstalk bench's alone and near cases, three corners, pixel extracted (`make crosstalk-cases`) | `runs/crosstalk_cases.txt` | with the neighbour stopped the victim sat 84.5, 7.2 and 18.4 kHz from its reference (neighbour running at 25 fF, 20 MHz away) at tt, ss_cold and ff_hot; with the neighbour at the code that lands it on the victim (0.30, 0.24 and 0.19 MHz apart) it moved 256, 93 and 847 kHz |
| Drift bench on ten fixed-seed mismatch samples, tt, 1.20 V, pixel extracted (`make drift-mismatch`) | `runs/drift_mismatch.txt` | 0.54 to 1.67% against the 3% row; the trim took codes 33 to 37, and the drift rose with the code (0.54 to 0.59% at 33, 1.67% at 37) |
| Bank resistance and TC for every mix code, tt, ss_cold, ff_hot | `runs/rbank_tc.txt` | R0 20.00 kOhm at tt for every code, TC steps at most 122 ppm/K |
| Start-up from a 20 us ramp at ss_cold (finding R2), first ring | `runs/startup_slow.txt` | the ring settled within 1% of its final 72.3 MHz at 19.6 us of the 20 us ramp; not run again with the revised ring |
| Block benches at the four crossings, pixel extracted | `runs/crossings.txt` | every row of these benches holds at all four crossings: tuning 3.76 to 7.53 MHz at code 1 and 153.2 to 220.2 MHz at code 127 (153.2 at ss, 1.08 V, 85 C is the least margin of the tuning row), tone_min 19.9 to 25.6 mV, column margin 67 to 353 mV (67 mV at ff with res wcs and 85 C, against R8's 50 mV), TIA 2431 Ohm, 377 MHz and 66.9 deg at worst, bias loop 68.7 deg at worst, startup within 1.02 us in the fundamental mode |
| Two abutted drawn pixels | `runs/plate_pair.txt` | Magic extracts no capacitor between the two plates across the grounded guard, so the two-pixel benches keep the kit's sidewall figure of 0.76 fF |

The crossings of the specification's ranges are corners of `runs/extra.toml`: ss and ff at
1.08 V and 85 C (`ss_hot_low`, `ff_hot_low`), ss with res bcs at -20 C (`ss_cold_resbcs`) and ff
with res wcs at 85 C (`ff_hot_reswcs`). `make crossings` runs the shortest bench of each block
(bias_loop, tia, tuning, startup and channel, the same decks as in CI) once at each of them, side
by side, and writes every figure to `runs/crossings.txt`.

## The drawn pixel

The pixel (ring, column source and a 40 um TopMetal2 plate with its slit and a grounded guard, on
a 50 um pitch) is drawn by `layout/pixel.py` from the schematic, with `make gds` (the GDS is built,
never committed). The script places the devices by stage in three bands, with the starving
devices in one orientation between dummies, and routes each net over its pins only.
`signoff run signoff/pixel.toml` passes DRC and LVS, extracts capacitance, and judges the
specification's slope row on the drawn pixel alone (`pixel_slope`, its row current from the
bench). A planted layout fault (`tests/faults/gate_via_spacing.patch`) must fail drc.

| Net | Extracted wiring | Largest couplings |
|---|---|---|
| electrode | 21.3 fF | vss 12.3, vdd 3.1, vp 1.5 fF |
| x1, x3, x4, x5 | 5.3, 3.4, 5.7 and 3.3 fF | under 1.4 fF to any one net |
| detect | 4.5 fF | vss 1.2, vdd 0.9, x1 0.8 fF |

These figures are from the extraction that `signoff run signoff/pixel.toml` makes of the current
draw (`python3 layout/pixel.py --capacitance` on its netlist). The ring's four other nodes carry
no load capacitor, only this wiring. The electrode's 21.3 fF is over the plan's 18 fF budget, and
the slope rows hold with it. Every bench of the channel simulates this extraction in place of the
schematic pixel. `doc/pixel_layout.png` shows the layout (`make layout-png`).

## Substitutions and open items

Everything that is not met or not built yet is listed in `signoff/pending` with its reason, and
CI prints that list. The design review and the tests or runs that cover each finding are in
`doc/design_review.rst`, and the failures met while designing are in `doc/failures.md`.

## Analysis

`wicapring/analysis.py` reads the TIA output that the channel deck writes with `wrdata`, finds
each row's tone and turns its frequency into C_sen through the pixel model. The spectrum uses a
4-term Blackman-Harris window. We take the rows from the lowest band up, and a row's tone is the
strongest peak in its band, refined to the frequency at which one windowed sine fits the record
best. Before the next row is looked for, the row's whole harmonic series (a windowed
least-squares fit at exact multiples of its fundamental, up to the top of the highest band) is
taken off the record. This matters because the ring's output is far from 50% duty, so a row's
second harmonic is nearly as strong as its fundamental, and over 0 to 50 fF and the corners
every row's range holds other rows' harmonics.

| Function | Arguments | Returns |
|---|---|---|
| `read_record(path)` | a `wrdata` file of time and value | `Record` on a uniform grid |
| `find_rows(record, slots=None, counted=None, counted_error=0.01)` | each row's slot (low, high) in Hz, or each row's counted frequency in Hz, or both | one `Tone` per row, in row order |
| `capacitance(frequency, table)` | frequency in Hz, the row's model table of (C_sen in fF, f in Hz) | C_sen in fF |
| `measure(record, tables, counted=None, counted_error=0.01)` | one model table per row, its frequency range used as the row's slot | one `Row` per row |
| `change(baseline, sample)` | two lists of `Row` | change of C_sen in fF per row, positive when C_sen rose |

A `Tone` holds `frequency` (Hz) and `amplitude` (V, the fundamental's peak), and a `Row` adds
`capacitance` (fF). Every failure raises `AnalysisError` with a plain message, so a run is
either answered or stopped, never given a zero.

The resolution rule is that two parts of a record are told apart when they lie at least the
window's main-lobe half-width apart, 4 bins or 4/T for a record of T (2 MHz in 2 us). So:

- Neighbouring bands, DC and the Nyquist frequency must be 4/T apart. A slot plan whose closest
  bands are g apart needs a record of 4/g or longer, and a shorter one stops with "too short"
  and the length that is needed. A 2 us record is long enough to look for a row within 1% of
  48 MHz.
- A lower row's harmonic within 4/T of a row's tone stops the analysis, because the two can't
  be told apart. For example, row 0 at 75.75 MHz puts its second harmonic at 151.5 MHz. Row 1 at
  147.3 MHz is found after that harmonic is removed, but at 152.0 MHz it stops the analysis.
  No slot plan avoids this over the whole range, so a stopped record is repeated at other codes
  or made longer.
- Rows whose slots overlap can cross, and their tones would then go to the wrong rows. The
  analysis stops there unless each row's counted frequency is given (the self-test counter's
  figure, or the frequency found in a record with every other row disabled). With counts, each
  row's band is its count within `counted_error`, and a count outside the row's own slot is an
  error.

A model table runs from 0 to 50 fF at the row's codes and corner, with C_sen strictly rising,
f strictly falling, at least three points, and every value finite. We interpolate C_sen as a
monotone cubic (Fritsch-Carlson) in the period 1/f, which is exact for f = k / (C0 + C) and
follows the electrode's series-resistance bend without overshoot (within 0.005 fF on an 11-point
table in the tests). A frequency outside the table is an error. A user measures cells as a change
against a bare baseline, and `change` gives that figure. Only the part of the model's error that
moves between the two states enters it, while `capacitance` carries the model's whole error.

The tests (`tests/test_analysis.py`, with signals and tables from `tests/cases/make_cases.py`)
cover rows in both orders with unequal amplitudes, a strong second harmonic near and on the
higher row, crossed rows with and without counts, the resolution rule, the inversion on ideal
and bent tables, and recovery of a 2.5 fF and a -1.0 fF change within 0.1 fF on a synthetic
record. The channel's post script takes each ring's measured frequency as its count and prints
the fundamental of each row at the output (`tone0_mv`, `tone1_mv`, `tone_min_mv`).
