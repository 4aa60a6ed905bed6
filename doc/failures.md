# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures
are from schematic simulations at the corner named.

## Bias network

**OTA loop gain 55 dB.** The reference loop's DC gain was 55 dB against the 60 dB budget. The lv
NMOS reaches a gm/gds of only 30 to 40 even at L = 2 um, and it loaded both gain nodes. The second
stage was cascoded, which gave 66.9 to 68.5 dB over the three corners.

**Cascode in triode.** After the cascode went in, the phase margin fell to 56 deg and the gain did
not improve. A 1u/4u diode made vcas 0.47 V, which left the second-stage device with 0.11 V across
it. A 0.5u/5u diode (vcas 0.61 V) fixed it, and the pass device moved from 10u/0.5u to 4u/1u for
more headroom.

**Ratio switch leakage.** Drain switches of L = 0.13 um leak 3.1 nA/um at ff_hot, an estimated
0.6 LSB at ratio code 1. They were lengthened to 0.5 um (0.32 nA/um).

**vp copy error.** The NMOS that copies I_D from vn into the vp diode saw vp across it, not vn,
and the lv NMOS has an Early voltage near 3 V, so the vp current came out 10% high at tt. In the
first channel the copy device was narrowed to 3.7 um, which centred the ratio at tt. With the
revised ring this copy turned out to be the main supply term in the drift (next entries), and it
is now cascoded.

**Bank TC moves between resistor corners.** rsil and rhigh spread differently, so at mid codes the
bank's TC moves by +173 ppm/K at res bcs and -118 ppm/K at res wcs, against a 150 ppm/K line in
the drift budget (about 1.0% of drift at 85 C instead of 0.9%). The complementary bank cannot
change this, because it follows from the two sheet spreads. It is left to the drift row, which
is measured at every corner.

**Drift moved with the supply.** In the first channel, trimmed to 80 MHz at 27 C and 1.20 V with
`MIX_NOM` = 10, the row's TC moved by about 800 ppm/K across the supply range (3.16% at tt and
1.08 V, 5.39% at ss_cold and 1.08 V, 4.63% at ff_hot and 1.32 V). The ring was the larger part of
this, and it was redesigned (Pixel, below).

**The vp copy's TC followed the supply.** With the revised ring, a drift run at tt
(`signoff sim signoff/wicapring.toml drift --corner tt`, `MIX_NOM` = 10, before the cascode) gave
0.97, 1.80 and 2.52% at 1.08, 1.20 and 1.32 V, with the row's TC at about -90, -243 and -380 ppm/K.
The ring alone on an ideal current moves by only 20 to 50 ppm/K across the supply (ring study). A
DC run of the bias network (scratch deck, tt, code 29) showed the vp copy's ratio with a TC of
+450 ppm/K at 1.08 V and +225 ppm/K at 1.32 V, because the copy's V_DS is vp, which follows vdd.
Longer copies at the same W/L changed the ratio by up to 3x through the lv NMOS's short-channel
effects, and a self-cascode took the ratio to 0.63 with +700 ppm/K. The copy is now cascoded,
with the cascode's gate from a diode stacked on the vn diode, so the copy's drain sits at vn. In
the same DC run the ratio's TC then moved by 51 ppm/K across the supply instead of 225.

**Choosing `MIX_NOM`.** Each attempt is a drift run at the nine process and supply points
(`signoff sim signoff/wicapring.toml drift --corner C` at tt, ss_cold and ff_hot), trimmed to
80 MHz at 27 C and 1.20 V.

| Attempt | Design | `MIX_NOM` | tt 1.08 / 1.20 / 1.32 V | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|---|
| 1 | revised ring, plain vp copy | 10 (+123 ppm/K) | 0.97 / 1.80 / 2.52% | not run | not run | 2.52% at tt |
| 2 | revised ring, cascoded vp copy | 6 (-331 ppm/K) | 1.13 / 0.66 / 0.73% | 1.70 / 1.30 / 0.91% | 0.93 / 1.31 / 1.64% | 1.70% |
| 3 | drawn pixel, low-voltage cascoded master and outputs | 6 (-331 ppm/K) | 0.63 / 0.69 / 0.93% | 1.04 / 0.88 / 0.64% | 1.31 / 1.59 / 1.83% | 1.83% at ff_hot |
| 4 | the same | 5 (-444 ppm/K) | 1.05 / 0.77 / 0.56% | 1.45 / 1.27 / 1.03% | 0.85 / 1.11 / 1.35% | 1.45% at ss_cold |

Code 6 came from attempt 1's TC at 1.20 V less the copy's change. In attempt 2 the deviation
at ss_cold and 1.08 V is a rise with temperature and the one at ff_hot and 1.32 V a fall, so one
code step (about 113 ppm/K) moves one of them up by about 0.6 points: to first order, code 5 gives
about 2.2% at ss_cold and 1.08 V and code 7 about 2.3% at ff_hot and 1.32 V. These two were not
run. Code 6 was the minimax and held every die with no rule from the trim.

Attempts 3 and 4 followed the mirror's cascodes (next entry), which took the mirror's own supply
term out of the row. The ff_hot deviation at 1.32 V then became the worst, a fall with
temperature, so the mix moved one code down, which raised the current's TC by about 113 ppm/K.
Code 5 is the minimax of the two runs (1.45%), and code 4 would move the ss_cold point at
1.08 V to about 1.9% by the same step.

**The mirror's ratio moved with the outputs' drain voltage.** The first model bench
(`signoff sim signoff/wicapring.toml model` at the three corners) read the row 1.6 to 1.9% slow at
ss_cold and 1.7 to 2.1% fast at ff_hot against the design ratio code/48. A DC run of the bias
network (scratch deck, one row at its 100 MHz code) showed why: the master ran at V_SD = V_SG
(0.35 to 0.47 V), while each output ran at vdd less the summing node (0.26 V at ss_cold, 0.78 V
at ff_hot), so the vn diode carried 2.0% too little at ss_cold and 1.9% too much at ff_hot, and
the copy into the vp diode added 0.8% either way. Longer units (3u/6u) only halved it. The master
and every output now have a low-voltage cascode whose gate (pcas) follows vdd from a long PMOS
diode, so every unit runs at the same V_SD, and the copy's cascode pair is 64u/2u. In the same DC
run the vn diode is within 0.21% of code/48 at the three corners and the vp diode within 0.83%
(ff_hot), against 2.0 and 2.8% before.

**The ring's fixture on an ideal current had no row decoupling.** The model bench fits its ring
terms on the pixel fed by ideal row currents through copies of the row diodes. Without the row
lines' 0.94 pF MIM capacitors and wire loads, the ring's edges kicked vp, and the row ran 0.4%
(0 fF) to 1.0% (50 fF) faster than the fit at tt. The fixture now carries the mirror bank's
decoupling and the 50 fF loads, and the error no longer grows with C_sen (within 0.2 points over
0 to 50 fF at tt). The pixel_slope bench uses the same fixture.

## Pixel

**First tuning bench took 9 minutes and printed nothing.** The operating point was singular at the
electrode's inner node (two capacitors in series), a threshold written as a control vector was not
accepted by `meas`, and the step was 10 ps. The bench now starts from the supply ramp with `uic`,
measures `v(out) - 0.5*v(vdd)` against zero, and steps at 200 ps at code 127 (the frequency moved
0.08% against 50 ps).

**Windows ran past the record at ss_cold.** The ring runs 30 to 40% below its tt frequency at
ss_cold, so the measures of tuning, startup and the C_sen sweep ran out of record. The windows are
now sized for the slowest corner.

**Column source below 1 MOhm at ff_hot.** A long diode for the cascode gate and a short cascode
drift apart with temperature, and at ff_hot the 1 MOhm point moved to 0.53 to 0.74 V. The cascode
gate now comes from a diode at twice the cascode's current density stacked on a 0.3u/2u device
whose gate is on vcas.

**Column switch dropped 150 mV at ss_cold.** The 2 um steering switch was too small for the gate
drive left at 1.08 V, and it was widened to 4 um.

**tuning_high missed at ss_cold.** With the first ring, code 127 gave 143.0 MHz at 25 fF against
150 MHz. The revised ring needs less current for a given frequency, so the ratio LSB first went to
I_ref/64 for a fine trim near 80 MHz. The tuning bench then gave 176.2 MHz at tt but 140.1 MHz at
ss_cold (`signoff sim signoff/wicapring.toml tuning --corner ss_cold`), because the trip NMOS needs
more gate voltage at high current, so f grows slower than I. With a 48-unit master (LSB
I_ref/48, 2.8% at 80 MHz) the same bench gave 167.7 MHz at ss_cold.

**Slope fell below 400 kHz/fF near 50 fF.** The first ring gave 332 kHz/fF at tt at 50 fF,
because the electrode's series resistance (7.75 kOhm) made the sensed node cross before C_sen
had followed, on both of its slow edges. The ring was redesigned: each slow edge now starts from
vss and ends where the next stage's trip NMOS carries I_D, and the sensed stage resets the
electrode straight to vss through a buffered detector, so the loss is paid once a period. The
ring study (`make ring-study`, ring alone on an ideal current, 18 fF plate) gave a least slope of
466 kHz/fF at 50 fF over the three corners with 4 fF loads, against 212 for single-threshold
stages everywhere and 438 with 6 fF loads.

**A ring study's trim reported the wrong frequency.** In a first scratch version of the study,
the trim returned the frequency of its last run together with the next current, so slopes came
out between 236 and 956 kHz/fF for similar rings. A sweep of f against C_sen at one current
showed the real curve. The committed study returns the frequency measured at the current it
returns.

**The drawn pixel's ring nodes carried 31 to 42 fF.** The first draw routed every net on a
full-width Metal3 track at minimum spacing, so the ring nodes coupled to each other and to the
buffer (x1 to x5 11.6 fF, x4 to b1 10.5 fF), and pixel_slope read 185 kHz/fF at tt against the
ring's 4 fF loads. The pixel was redrawn by stage with short tracks (see the design document, 'The drawn pixel', for its
extracted figures).

**pixel_slope missed at ff_hot with MIM loads.** With a 2 fF MIM on each of x1, x3, x4 and x5,
the drawn pixel's ring nodes carried 5.3 to 7.4 fF of wiring on top of the MIMs, and pixel_slope
read 424.7, 430.8 and 397.6 kHz/fF at tt, ss_cold and ff_hot (whole `.ci/run` on a clean clone).
The MIMs and their wiring were removed, so the nodes carry 3.3 to 5.7 fF of wiring alone, and
`signoff run signoff/pixel.toml` gave 481.6, 497.2 and 453.2 kHz/fF on the extraction (482.4,
497.2 and 452.8 once its benches started from the operating point).

**The strong reset pulls the neighbour's victim (open after four attempts).** The trims of a
first crosstalk run with the revised ring (`signoff sim signoff/wicapring.toml crosstalk --corner
tt`, stopped after its trims) showed the 90 MHz victim moved by 1.3 MHz while the stepped
neighbour sat about 5 MHz above it. The ring-pull study (`make ring-pull`, `runs/ring_pull.txt`,
two rings on ideal currents at tt, 4 fF loads and an 18 fF plate) pulled the victim by 1022 kHz
with the 1 um reset, 195 kHz with a reset starved at 8 I_D and 250 kHz with a 0.3 um reset.

The cause is the reset edge. It pushes the neighbour's charge C_sen V through the saline within
the electrode's R_s C_sen (about 0.4 ns), and the 2.2 kOhm that the two plates share turns it
into a spike that reaches the victim's electrode through the victim's own C_sen. When it lands
just before the victim's trip, the trip waits until the spike has decayed, by about the spike's
height over the victim's ramp rate. That delay scales with the ratio of the neighbour's reset
slew to the victim's ramp slew and not with the swing, so a smaller swing does not help. A slower
reset helps, but the reset must end within the time that the electrode is held low, and a reset
that ends late leaves a residual that grows with C_sen and takes the slope with it. Lighter ring
nodes raise the relative slope, so the stepped neighbour also lands nearer the victim.

Three attempts, each recorded:

1. The revised ring with its 1 um reset and 2 fF MIM loads, schematic pixel: 3589, 1417 and
   133 kHz at tt, ss_cold and ff_hot in a whole `.ci/run` on a clean clone (the stepped
   neighbour locked to the victim at tt).
2. Resets starved at 8, 4 and 3 I_D, the hold lengthened by 6 or 12 fF on the detector node,
   with the drawn pixel's plate and wiring (`make ring-reset`, `runs/ring_reset.txt`, two rings
   on ideal currents): pulls of 30 to 218 kHz, but least slopes of 290 to 389 kHz/fF, because the
   slow reset leaves 20 to 60 mV on the electrode at 50 fF and the longer hold adds time that
   does not depend on C_sen.
3. The reset's width and the ring's loads, same study: a 0.3 um reset pulls 27 to 62 kHz with a
   least slope of 364 kHz/fF; the 1 um reset pulls 88 to 163 kHz with 2 fF MIMs (slope 399) and
   269 to 438 kHz without them (slope 422). In every case the stepped neighbour lands 6.6 to
   10 MHz from the victim, beyond the 4 MHz that the first channel needed.

4. A clamp on the electrode and gentler resets, judged as the crosstalk bench judges a pair
   (`make ring-pair`, `runs/ring_pair.txt`, two rings on ideal row currents on the shared saline,
   schematic with the drawn loads, victim at 90 MHz and 25 fF, the neighbour trimmed so that alone
   at 50 fF it runs 4 MHz above, the worst 100-cycle window of the stepped case against any of the
   reference). The clamp is a 1u/0.13u PMOS between the electrode's starving PMOS and the
   electrode, opened through an inverter once x3 has fallen; the steered soft reset pulls the
   electrode through a limiter of 2 or 4 I_D and a 1 um pair gated by b1 finishes it.

   | Candidate | Least slope (kHz/fF) | Worst-window pull, tt / ss_cold / ff_hot (kHz) |
   |---|---|---|
   | today's ring, 6 fF loads, 23 fF plate | 422 | locked: 2298 / 2177 / 2453 |
   | clamp, steered soft reset at 4 I_D | 412 | 211 / 212 / 186 |
   | the same with a 10 fF plate | 469 | 335 / 434 / 223 |
   | clamp, steered soft reset at 2 I_D | 334 | 167 / 225 / 159 |

   Today's ring locked to its neighbour at every corner: both rings ran at 92.1 to 92.5 MHz, so
   its lock range on ideal currents is wider than the 4 MHz landing. The extracted pixel in CI,
   whose trims landed the neighbour 5.5 to 7.6 MHz above, did not lock. Over the three that did
   not lock, the pull follows A (S_50 / 424)^n, S_50 being the slope at 50 fF: A = 235, 289 and
   192 kHz and n = 2.6, 1.5 and 1.5 at tt, ss_cold and ff_hot, so 60 kHz would take a slope near
   251, 151 and 198 kHz/fF, and 100 kHz near 305, 211 and 277. With the clamp the electrode stops
   at 0.74 to 0.96 V, against 1.04 to 1.29 V without it, so the clamp takes off only about a
   quarter of the dumped charge. A gentler reset lowers the pull and the slope together, and a lighter plate raises both: the
   victim's response to the shared solution node goes with C_sen / C_node, the ratio that also
   sets the slope, and its period hangs on the solution's potential at its release and at its trip
   through the same C_sen / I_D. A smaller swing cancels out, because at a fixed slope it forces a
   smaller I_D.

No variant holds both the slope row (400 kHz/fF) and the crosstalk row (100 kHz): none reaches a
least slope of 420 kHz/fF with a worst-window pull of 60 kHz. The pixel keeps the 1 um reset
without MIM loads, which holds the slope row with the drawn wiring, and the crosstalk row stays in
`signoff/pending` with its best figure: 669.4, 308.3 and 529.6 kHz at tt, ss_cold
and ff_hot with the extracted pixel, the worst 100-cycle window of the step up against the
reference's windows, the neighbour landing 5.5 to 7.6 MHz above the victim (whole `.ci/run` on a
clean clone, CI wall time 2642 s). Earlier benches that took one 100-cycle mean read 518.5, 925.7
and 364.0 kHz for nearly the same circuit. Levers outside the pixel, none simulated: a lower shared solution resistance (a grounded counter electrode exposed between
pixels), adjacent rows kept at least about 16 MHz apart, or adjacent rows read in alternate
records.

**Plate coupling above its budget.** The kit's TopMetal2 sidewall figure
(227.3/(s + 1.893) aF/um) gives 0.76 fF over 40 um at a 10 um gap, against a 0.5 fF budget. The
two-pixel benches used 0.76 fF until the pixel was drawn with a grounded guard between the plates.
Magic extracts no capacitance between two abutted drawn plates across that guard
(`make plate-pair`, `runs/plate_pair.txt`), and the benches keep the 0.76 fF as a bound.

## TIA

**Column too low with a longer input device.** With the input device at L = 0.18 um instead of
0.13 um, VGS fell by about 40 mV at every corner (reverse short-channel effect), and the column at
ff_hot went from 495 to 443 mV. L stays at 0.13 um.

**Load PMOS out of headroom.** With a 6u/0.8u load, the load had only 0.33 V across it at ss_cold
with 40 uA drawn from the column, the loop gain fell by about 2 dB, and the bandwidth fell to
328 MHz. A 10u/1u load restored 363 MHz.

**No break point for the loop.** The TIA's loop closes inside the cell, and the cell holds no ideal
source, so no voltage can be injected in series from the bench. The phase margin is taken from the
two-port return ratio of the cell with its loads on, T = -y12 (y21 - y12) / (y11 y22 - y12^2). In
a scratch copy with the input gate split out, a true double injection at the gate read 1.7 deg
lower at every corner (67.8, 66.6 and 69.7 deg at tt, ss_cold and ff_hot).

## Benches

**Floating double-layer node.** The electrode model joins two capacitors (C_sen and the double
layer) at a node with no DC path, so every operating point failed with a singular matrix and fell
back to a transient one. The bench model now gives the double layer its charge-transfer
resistance (1 GOhm), which is far too large to matter at the ring's frequency.

**Trim runs too slow.** One transient of a row with its bias network at a fixed 20 ps step took
3.5 minutes for 2 us, so the drift bench alone would have taken hours a corner. The step is now
100 ps, the supply ramps in 0.1 us, the windows hold 20 to 40 periods, and the trim steps run with
reltol = 1e-3 (they only pick a code), while every figure that is judged comes from a run at
reltol = 1e-4.

**Crosstalk run stopped by its own time limit.** In a full CI run the 100-cycle step run of two
rows at tt took more than 30 minutes of wall time on a loaded machine, and the bench's own
30-minute limit on each ngspice ended it, so the row could not be judged there. The limit inside
the bench is gone, and the bench's `minutes` in the sign-off configuration bounds the run.

**Mismatch read low.** The two pixels of the mismatch bench ran at the same time on one row's
lines, with the plate coupling and the shared saline between them, so rings a few hundred kHz
apart pulled each other (in a rerun at tt, 17 of 30 pairs ran within 60 kHz) and f0_sigma read
low. Each ring now runs alone, with the other one disabled, in two transients of the same sample.
A scratch run that measured the same ring in both transients gave the same frequency within 2e-7,
so a sample keeps its mismatch draw across the reset.

**Start-up passed a harmonic mode.** The startup bench compared the ring only with its own final
frequency, so a ring that settled at three times its fundamental passed. A second transient at
the same code holds `en` low until 1.5 us, and the release sends a single edge round the stopped
ring, which starts the fundamental mode. A final frequency more than 10% away from that one sets
settle_us to the whole 3 us record, and `mode_error_pct` gives the reason.

**Channel measures sized for 50 MHz.** The channel bench measured each ring over 100 periods of
the 2 us record, so a row below 50 MHz voided the run although the channel worked. The count now
follows from each ring's first ten periods, with 10% to spare, and ten periods fit down to about
6 MHz.

**Code 1 ran out of record at ss_cold.** With the revised ring and an LSB of I_ref/64, code 1 is
0.16 uA, and the tuning bench's 2.6 us after settling did not hold three periods at ss_cold. The
record now runs to 8 us.

**A zero capacitance stopped the slope bench at ss_cold.** The slope bench's point at 0 fF
starts its stepped capacitor at exactly zero, and ngspice stopped with 'timestep too small' on
that capacitor's branch during the supply ramp at ss_cold (it ran at tt and ff_hot). The stepped
capacitance now never falls below 1 aF, and each step ramps over 1 ns.

**Crosstalk shift mixed with settling.** The crosstalk bench took the step against the first
window after the ramp of one long transient, so the row's settling entered the shift, and the
step down to 0 fF was left out for time. Each case (floor, step up, step down, near) now runs
in its own transient from its own ramp, the shift is taken against the 25 fF window just before
the step, and the four run side by side.

**CI spent most of each transient settling.** Every trim bench started its row from a supply ramp
and waited 0.5 us before measuring, and a whole CI run took 53 minutes. In scratch runs (the
slope bench's deck at tt, ss_cold and ff_hot, edited by hand and not kept), a 20 fF run at 100 MHz
that starts from the operating point at full supply, with the ring's enable rising at 20 ns, was
within 0.01% of its final frequency 110 ns later at tt, ss_cold and ff_hot, where the ramped run
needed 0.35 us. The trim benches, mismatch, tuning, power, channel and the startup bench's
reference run now start that way and measure from 0.15 us (mismatch from 0.1 us over ten
periods, where both rings of a sample share the settling: three samples read within 0.03% of
the longer window in a `signoff sim` run with `--samples 3`). The drift bench measures ten periods a temperature. The startup bench's first run still
starts from the 1 us supply ramp, and its record ends at 2.5 us.

**A stepped capacitance held the step at 2 ps.** Started from the operating point, a slope bench run
whose sensed capacitance was an expression in time took steps of 1 to 2 ps from t = 0, long
before the first step, and did not finish 0.75 us in 16 minutes (the same run with a constant
capacitance took 11 s for 0.2 us in a scratch run, not kept). Each capacitance of the slope and pixel_slope benches, and
each case of the crosstalk bench, is now its own transient with a constant capacitance, and the
transients run side by side.

**tuning_low read low after a ramp.** At code 1 (0.16 uA) the tuning bench measured three
periods 1 us after its 1 us supply ramp and read 3.92 MHz at tt. Started from the operating
point, the same row read 4.49 MHz, and a scratch run of the same deck to 12 us (not kept) stayed
within 0.03% of it, so the ramped run had not settled. The bench now measures the third and fourth periods after enable.

**A gmin-stepping warning voided the drift bench.** From the operating point, ngspice warned of a
singular matrix at a node of the bank's fixed rsil string while it stepped gmin, then converged.
The trim benches counted the warning as a failed run. They now fail a run on an error or a time
step too small, as ngspice printed when the tuning deck's operating point really failed at tt
(its electrode node had no DC path), or on a missing figure.

**Column margin read from one instant.** The channel bench took the saturation fixture's end
current at one time point and its saturation point at the first instant that the current
crossed 99% of it. The fixture shares the ibias line, which the rings' edges ripple, so the
ff_hot margin read 208 mV from a supply-ramp start and 135 mV from the operating point, although
in scratch runs of the two decks with the fixture's column held at a static 0.8 V (not kept) it
carried 19.47 and 19.49 uA after the two starts. The end
current is now the mean of the last 100 ns, and the saturation point is the first 50 ns mean
that reaches 99% of it. The margin then reads 226, 352 and 86 mV at tt, ss_cold and ff_hot, so
the instant reading had overstated it at ff_hot.

**The model bench's windows ran past the record.** A first model bench sized every window for
55 MHz, and the channel's row at code 25 and 50 fF ran at about 54 MHz, so its measure fell off
the end (`signoff sim signoff/wicapring.toml model --corner tt`). Each window is now sized from
the frequency that the model expects for its run, with 30% to spare.

**A model compiled during a run.** A model bench read errors of 4.1 and 5.7% at ss_cold and
ff_hot after the Verilog-A was recompiled, without one parameter, while the bench ran with the old
parameter card. The bench was run again on the new model (0.27 and 0.71%). The compiled model is
a make target that the check depends on, built before any bench runs.

**Recorded crosstalk cases with no step.** The recorded run of the alone and near cases
(`make crosstalk-cases`) stopped with "max_workers must be greater than 0": the coarse runs that
find each step's beat were asked for with no step among the cases. The bench now skips them when
no step is chosen.

**A run's name that ran as a command.** `make datasheet` put `DATASHEET_RUN` into its recipe
inside double quotes, so a name written with backticks around `.ci/run` was run by the shell: a
whole CI started, and its `signoff run` emptied the run folder that the tables had been made from
(they were already written). The name now reaches the script through the environment, where the
shell does not read it again, and the target writes the README's table as well as the datasheet's.

**A fit over pairs that had locked.** The ring-pair study's first fit of pull against slope took
every candidate, and today's ring had locked to its neighbour at every corner, so its pull was
the whole gap and the fit's power came out at 5.8 at tt. The study now leaves a pair out of the
fit when the two rings ran within 0.1 MHz, and the recorded run carries the fit again from its
own figures (`tools/ring_study.py --refit`).

**CI over its 45 minutes.** Whole runs on clean clones took 2642 to 2908 s against 2700 s, on 316
CPU-minutes with the cores nearly always busy. Every plain deck ran at the configuration's reltol
of 1e-4, and the channel deck, which did not set `num_threads=1`, took a second core for each of
its runs. `make accuracy` reran the channel, startup, tuning and mismatch decks at 1e-3 and 1e-4
(`runs/accuracy.txt`): their rows moved by at most 1.7%, so those four decks now run at 1e-3 and
the channel deck on one thread, and whole runs took 1910 and 1773 s.

**Accuracy reruns without the kit's models.** The first `make accuracy` stopped with "Unable to
find definition of model ... sg13g2_lv_nmos_psp": its reruns of signoff's decks lacked the kit's
`.spiceinit`, which loads the PSP and resistor models. The tool now copies it beside each rerun.

## Model

**Two temperature terms that one side run could not tell apart.** The first model carried both a
linear TC of the trip voltage and a temperature exponent of its overdrive. The fit's runs hold one
temperature besides the corner's, so the two terms traded against each other: a unit test fitted
points from a known model to 1e-5 and still missed it by 0.3% at 60 C. The exponent was dropped,
and the trip's temperature term is linear.

## Self-test logic

**Bench hang in Icarus.** Forks from an automatic task shared the task's variables with the next
call, so a stopped ring toggled with zero delay for ever. The behavioural ring is now one `always`
block with `fork`/`join_any` and a retune event.

**Icarus `case` on strings.** It stopped with "%cmp/u operand width mismatch"; an `if`/`else`
chain of string compares replaced it.

**Slow placement.** With 8 threads on a shared machine, global placement of 287 cells took 49 s
plus 31 s; with `NUM_CORES=2` it took 1 s plus 1.5 s.

**Reset removal against the prescaled clock.** Releasing the counting side's reset from the
tap-domain synchroniser failed removal against the prescaled clock (hold -0.74 ns before repair,
-0.33 ns after), because that clock's insertion delay runs through both toggle flops. A reset
synchroniser clocked by the prescaled clock now releases it, and its clear pins are excepted.

**Mixed corner latencies.** With both corners loaded in one session the divided clocks took the
slow corner's latency at the fast one, and the flow's finish report read -0.066 ns of hold at the
fast corner. The flow script times each corner alone, as sign-off does (+0.12 ns).

**Inverted bench check.** The bench's "slowest ring" check was inverted, and a test caught it. The
stalled case also counted its cycles from the stall instead of from the start.

## Analysis

**Resolution from the tolerance alone (finding R26).** The old rule asked for tolerance x f x T
of at least 1, so 1% of 48 MHz in 2 us was refused. The rule is now the window's main-lobe
half-width, 4/T, applied to the gaps between slots, DC, Nyquist and harmonics.

**Peak interpolation alone.** The log-parabola fit on the Blackman-Harris spectrum was up to
1.3 kHz off on synthetic records, and that error grows k times at the k-th harmonic and leaves a
residue after the harmonic is removed. Each tone is now refined to the best fit of one windowed
sine.

## Period jitter

**Stretch row missed.** The estimate from .noise is 12.4 to 13.0 ps against 5 ps. At about
10 uA each slow edge integrates a few ps of its own starving device's noise, and the row lines add
about 6 ps that is common to every edge. It would need about six times the current and node
capacitance at 100 MHz, which was not tried.

**Tests that passed when they should not have.** `pytest.approx` has a default absolute tolerance
of 1e-12, which passes any jitter written in seconds. The tests use `abs=0`.

**ngspice .noise traps.** The input source needs an AC value, or there is no `onoise_spectrum`.
After `noise`, the current plot is the integrated one, so `setplot noise1` comes before the
spectra are read. With KLU it stops with "Noise simulation is not (yet) supported with 'option
KLU'", so the noise runs use the sparse solver.

**First fall-current rule.** The mean slew with a 10% threshold misstated the fall currents (x1's
came out at 24 uA against 11.5 uA at the window's end); the final slew with a 5% threshold is
used. The uncorrelated total moved only between 10.5 and 10.9 ps for thresholds from 2 to 10%.

**Probe loading.** Copies of the ring's devices beside the pixel would double the gate load on vp
and vn, so the pixel is left out of the noise runs.

## Bias loop

**The loop's point from the transient fallback (finding R35).** At ss_cold one mix code of the
bias_loop bench found its operating point only after gmin and source stepping failed, and every
code at every corner needed gmin stepping. From all nodes at zero, Newton ran the loop away past
60 kV, where the kit's poly resistors pinch off, and the bank's resistor-only nodes (b8, n11) went
singular. The bench now sets nodesets near the loop's point and prints each code's loop error,
and every code converges by plain Newton at the three corners.

## Eight-row column

**TIA load out of headroom with eight rows on.** The 140u/1u load at 715 uA had 0.26 V across it
against a 0.26 V saturation voltage at ss_hot_low, so the bandwidth fell to 177 MHz even with an
80 uA bleed. A 400u/0.5u load at 1.1 mA saturates near 0.2 V.

**A short wide load damped the loop through pbias.** Its gate-drain capacitance put the output on
pbias, which gave 207 MHz at ss_hot_low with eight on. A 6.7 pF MOS bypass on pbias fixed it; an
ideal 100 pF took the phase margin down to 54 deg, so the bypass is sized between the two.

**Input device near triode with the bleed and no source on.** At ff_hot_reswcs the output sat at
0.23 to 0.26 V against the input's 0.22 V saturation voltage, and the bandwidth was 255 to
281 MHz. More input current (1.2 mA), Rf at 11 squares and a bleed kept under 90 uA at 1.32 V
fixed it.

**Bleed copy high at 1.32 V.** The bleed's NMOS copy has its drain on the PMOS diode, which follows
vdd, so it read 11.4 uA against the master's 10 uA at ff_cold and the bleed went from 78 to
92 uA. The ratio is 7.5, which keeps 75 to 89 uA inside the 60 to 95 uA over which the TIA holds
300 MHz.

**Longer input device.** At L = 0.18 and 0.25 um, narrowed to hold the column's DC, the input lost
gm and bandwidth (267 and 221 MHz at ff_hot_reswcs, no source on), so L stays at 0.13 um.

**A string test in a .control `if`.** `if $case eq loaded` is read as a vector name, so both cases
of the TIA bench ran the same state. The loop now counts with a number and sets the label from it.

**ngspice drops ports past the hundredth.** The first `column8` subcircuit had all 126 of the
column's pins. ngspice keeps at most 100 ports a subcircuit and left the rest unconnected without
an error, so every row ran without a supply (0.012 mW over the record, no ring running). The
column's netlist now places eight `column8_row` cells and one `column8` cell, each well under the
limit.

## Analysis, joint fit

**Neighbouring tones converged slowly.** With two fixed refit passes, a 5 mV tone 2.5/T below a
20 mV one was still 3.3 kHz off, because each first fit held the other tone at a biased value. The
passes now repeat until no tone moves by 1e-5 bin, at most 20.

**Band check too early.** On narrow counted bands, a tone's first fit, with its neighbour not yet
in the fit, fell outside a band of +-1.5 kHz and stopped as "no tone". The band check now runs
after the final passes.

**A truncated record that stopped failing.** Under 2/T a 150 ns record separates 13.3 MHz, which is
enough for the test's 19.7 MHz gap, so the truncated-record case is cut to 80 ns.
