Design review
=============

The plan of the channel was reviewed before any design work by reviewers who had no part in it,
working concrete cases through it. A second review of the plan added four cases (S1 to S4), and
the review of the first channel and of the revised ring's plan added R12 to R23. The review of
the drawn pixel and the corners added R24 to R28, the review of the plan for the model, the
counter and the crosstalk bench added R29 to R33, and a trial as a new user added R34. The review
of the built specification added R35 to R37, and the review of the plan beyond it (the eight-row
column, the phased mode, more blocks drawn) R38 to R42. This table
keeps each failing case, its severity, what was changed, and the bench or run that covers it
now. "Not built yet" names the part that will cover it, and that part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With a small load on the other four ring nodes, the sensed node holds more charge than they
       do once C_sen passes about 25 fF, never reaches the rails within half a period, and the slope
       at 50 fF collapses (worst at ss_cold).
     - serious
     - The other four nodes carry kit MIM loads that hold at least 1.5 times the sensed node's
       largest capacitance, so C0 is about 125 fF.
     - ``slope`` at every corner; ``make ring-sweep`` (f against C_sen, 0 to 60 fF at ss_cold),
       recorded in ``runs/ring_sweep.txt``
   * - R2
     - An OTA whose tail came only from its own row current had an all-off state, so a row could stay
       dead after a 1 us ramp at ss_cold while operating-point benches passed.
     - serious
     - The OTA tail is mirrored from ``ibias``. The startup bench starts a row from a 1 us supply
       ramp at every corner. The trim benches measure the steady state and start from the row's
       operating point with the ring enabled at 20 ns; a dead row would show there as no
       oscillation.
     - ``startup`` at every corner; ``make startup-slow`` (20 us ramp at ss_cold), recorded in
       ``runs/startup_slow.txt``
   * - R3
     - The edge counter had no reset, hung on a stopped ring, and had to count a ring near 300 MHz.
     - serious
     - Asynchronous reset with synchronised release in both domains, a ``clk``-domain timeout that
       raises ``done`` with ``stopped``, a divide-by-4 prescaler, bench cases en = 0, ratio 1 and
       ratio 127, and a dead row straight after a good one.
     - ``counter`` (``failures``, ``reset_unknowns``), ``flow`` (slack at the slow and fast
       corners with a 5% derate, violations), fault ``count_not_cleared``
   * - R4
     - 40 um plates at a 40 um pitch touch, and at a 2 um gap they couple by about 2.3 fF, which no
       bench modelled.
     - serious
     - 50 um pitch, 0.5 fF budget, and a plate-to-plate capacitor in every two-pixel bench. The
       kit's TopMetal2 sidewall figure gives 0.76 fF at a 10 um gap, above the budget, so the
       benches carry 0.76 fF and the drawn pixel needs a grounded guard between the plates.
     - ``crosstalk``, ``mismatch`` and ``channel`` carry 0.76 fF; the extraction of two abutted
       pixels is not built yet (pixel layout)
   * - R5
     - A solid 40 um TopMetal2 plate breaks the kit's slit rule for metal wider than 30 um.
     - serious
     - The plate gets a slit, and C0 is extracted again.
     - Not built yet: DRC of the drawn pixel
   * - R6
     - A ratio LSB of I_ref/16 gave 6 to 12% steps, so a trimmed victim and a stepped neighbour could
       sit 1.4 MHz apart at ff_hot.
     - serious
     - A 7-bit ratio with an LSB of I_ref/32, per-row MIM decoupling on ``vp`` and ``vn``, and a
       crosstalk bench that prints the neighbour's frequencies, and on request a near case and the
       victim with the neighbour stopped.
     - ``crosstalk`` (``neighbour_mhz_*``, ``gap_up_mhz``, ``gap_down_mhz``); ``make
       crosstalk-cases`` (``gap_near_mhz``, ``shift_near_khz``, ``shift_alone_khz``)
   * - R7
     - rsil and rhigh spread differently, so the bank's TC moves between resistor corners, and with
       300 ppm/K mix steps the resistors alone took most of the drift budget.
     - moderate
     - A 5-bit mix with steps of at most 150 ppm/K, and ``MIX_NOM`` chosen once as the minimax over
       the drift runs.
     - ``drift`` at three supplies at every corner; ``make rbank-tc``, recorded in
       ``runs/rbank_tc.txt``; the crossings are not run yet
   * - R8
     - The column DC set by the TIA input falls at ff_hot, where the cascode of the column source
       drops out and the tone shrinks.
     - moderate
     - The column DC must stay at least 50 mV above the column source's saturation voltage at every
       corner and crossing.
     - ``channel`` prints ``col_margin_mv`` from a saturation fixture in the same run, its current
       taken in 50 ns means because the rings ripple the shared ibias line
   * - R9
     - Trim searches and faults at every corner pushed CI past 30 minutes.
     - moderate
     - Proportional trim in at most three transients, several windows a transient, and faults aimed
       at short benches.
     - CI wall time, recorded in the README
   * - R10
     - At vref = 0.30 V and ss_cold the OTA output must reach about 0.95 V, and the pass device is
       left with 10 mV.
     - moderate
     - vref is 0.20 V (0.18 to 0.22 V) and R0 is 20 kOhm.
     - ``bias_loop`` and ``startup`` at ss_cold; the crossing ss with res bcs at -20 C is not run yet
   * - R11
     - The electrode's series resistance makes the sensed node cross early, so a straight
       C0 + k C fit leaves most of the model's 2%.
     - minor
     - The model's C_eff carries the series-resistance term.
     - ``model`` at every corner (``error_pct``, ``fit_error_pct``)
   * - S1
     - Rows at 90 and 110 MHz overlap over 0 to 50 fF (77 to 108 MHz against 94 to 132 MHz), so two
       capacitance states give the same pair of tones and tones can't be assigned by order.
     - serious
     - Operating rows get slots whose 0 to 50 fF ranges, with drift, do not overlap (60 and 110 MHz
       at 25 fF). The analysis assigns tones by slot, never by order. The 90 and 110 MHz pair stays
       for the crosstalk row.
     - ``channel`` runs the two slots with the electrodes at opposite ends (0 and 50 fF);
       ``tests/test_analysis.py`` assigns tones in both orders; the inversion to C_sen is not built
       yet
   * - S2
     - The neighbouring electrodes share the saline, whose mutual resistance (about 2.2 kOhm) couples
       more charge into the victim than the plate capacitance does, and no bench had it.
     - serious
     - Two-pixel benches split each electrode's 7.75 kOhm into 5.5 kOhm to a common solution node
       and 2.2 kOhm from it to the bulk.
     - ``crosstalk``, ``mismatch`` and ``channel``
   * - S3
     - No signal took a pixel's ring to the self-test counter, and the drawn pixel would have had to
       change for it.
     - serious
     - The ring drives a tri-state tap onto the column's self-test line while ``sel`` is high. Its
       load is in every pixel bench, and the power and crosstalk benches run with it selected.
     - ``power`` and ``crosstalk`` (tap selected); the counter's use of the line is not built yet
   * - S4
     - After a good measurement, a dead pixel could return the previous count as a valid result,
       and a timeout of three ring periods misses the synchronisers at the prescaled rate.
     - serious
     - The counter must clear its ring-domain state asynchronously at every start and size its
       timeout for both synchronisers at the prescaled rate. Its bench must measure a dead row
       straight after a good one.
     - Not built yet: the edge counter and its bench
   * - R12
     - The first ring's TC at constant current was +494 ppm/K at 1.08 V and -213 ppm/K at 1.32 V,
       because each stage handed over at vdd less a PMOS threshold or at an NMOS threshold, so the
       slow edges' trip distance moved with vdd while the thresholds' TC did not.
     - serious
     - Every slow edge starts from vss and ends where the next stage's trip NMOS (W/L 1, near the
       NMOS zero-TC density) starts to carry I_D, so its trip distance does not depend on vdd. The
       vp copy in the mirror bank is cascoded, because its own ratio's TC moved by 225 ppm/K
       across the supply range.
     - ``make ring-study`` (TC at constant current at nine points, ``runs/ring_study.txt``);
       ``drift`` at three supplies at every corner
   * - R13
     - A sensed node with two slow edges pays the electrode's series-resistance loss twice and must
       stay near s = 0.4 of the period to reach the rails, which held the first ring near 330 to
       400 kHz/fF at 50 fF.
     - serious
     - The sensed stage resets the electrode to vss through a buffered detector, so its one slow
       edge starts from the rail on every cycle.
     - ``slope`` at every corner; ``make ring-study``; ``make ring-sweep`` (f and electrode swing
       against C_sen, 0 to 60 fF, three corners)
   * - R14
     - The plate over a TopMetal1 shield would carry about 29 fF plus about 6 fF to a guard, a
       quarter of the slope.
     - serious
     - Only low metal under the plate and a grounded TopMetal2 guard. The drawn pixel extracts
       21.3 fF on the electrode against the 18 fF budget, and every bench of the channel
       simulates that extraction; the slope rows hold with it.
     - The extraction of the drawn pixel (``signoff run signoff/pixel.toml``); ``pixel_slope``;
       ``slope``
   * - R15
     - tuning_high read 138.4 MHz at ss_cold, because res wcs cut the row current at code 127.
     - moderate
     - The master has 48 units, so code 127 gives 127/48 of I_ref.
     - ``tuning`` at every corner
   * - R16
     - The mismatch bench ran two rings on one row's lines, which pulled each other, so f0_sigma
       read low.
     - moderate
     - Each ring runs alone, the other disabled, in two transients of the same sample.
     - ``mismatch``
   * - R17
     - startup compared the ring only with its own final value, so a harmonic mode passed.
     - moderate
     - The final frequency must also lie within 10% of a reference run at the same code that is
       started in the fundamental mode from a stopped ring.
     - ``startup`` (``mode_error_pct``)
   * - R18
     - The crosstalk shift was taken against the first window, so settling mixed in, and the
       neighbour stepped one way only.
     - minor
     - Each case runs in its own transient from the operating point with the neighbour's
       capacitance held, the shift is taken against a reference transient with the neighbour at
       25 fF, and the neighbour steps both ways.
     - ``crosstalk`` (``shift_up_khz``, ``shift_down_khz``)
   * - R19
     - The drift budget did not close with either studied ring once the process shift of the
       ring's TC under one mix code was counted.
     - serious
     - The ring's TC band is measured over all nine process and supply points before the ring is
       chosen, and ``MIX_NOM`` is the minimax over the nine drift runs.
     - ``make ring-study``; ``drift`` at nine points; ``doc/failures.md`` keeps each mix attempt
   * - R20
     - A more sensitive ring moves the stepped 110 MHz neighbour onto the 90 MHz victim, where the
       shared saline locks the pair.
     - serious
     - The four other nodes carry only their drawn wiring, so that the neighbour stepped from 25 to
       50 fF still lands at least 4 MHz above the victim at every corner (6.6 to 10 MHz in the
       reset study, 4.0 to 7.6 MHz in the channel). The landing holds, but the electrode's reset still pulls the victim through
       the saline, and the crosstalk row stays open after three recorded attempts.
     - ``make ring-study`` and ``make ring-reset`` (``landing_mhz``, ``pull_khz``); ``crosstalk``
       at every corner (``gap_up_mhz``, ``gap_down_mhz``); ``make crosstalk-cases`` (alone and
       near case)
   * - R21
     - TopMetal2 is 3 um thick, so two plates at a 10 um gap couple by 0.44 fF through the sidewall
       alone.
     - moderate
     - A grounded TopMetal2 guard in the gap. The two-pixel benches keep the kit's sidewall figure
       of 0.76 fF, because Magic extracted no plate-to-plate capacitor across the guard.
     - ``make plate-pair`` (``runs/plate_pair.txt``)
   * - R22
     - CI took 50 minutes before any layout, with one crosstalk transient of 30 CPU-minutes on the
       critical path.
     - moderate
     - Crosstalk runs its reference and its two steps as independent transients side by side, its
       alone and near cases are a recorded run, and its trims start from the codes found at each
       corner. The slope points and their capacitances run side by side, and the two
       configurations run side by side. A whole ``.ci/run`` on a clean clone took 3170 s, still
       above the 45-minute budget, so every trim bench now starts from the row's operating point
       (the ring settles 0.35 us sooner than after a supply ramp) and each capacitance is a
       transient of its own. The whole run now takes 2068 to 2321 s (three whole runs).
     - CI wall time, recorded in the README
   * - R23
     - The revised ring's highest frequency (code 127, 0 fF, 1.08 V) may pass the counter's
       planned 300 MHz.
     - moderate
     - It is measured at the 1.08 V corners and crossings, and the counter's flow is closed with a
       ring-clock constraint 20% above the highest (R25).
     - ``make counter-clock`` (``runs/counter_clock.txt``); ``flow``
   * - R24
     - The command benches included the pixel's schematic after signoff's netlist, so every run
       simulated the extraction only because ngspice keeps a subcircuit's first definition.
     - minor
     - Benches include only the levels above the cells (``bias``, ``wicapring``); every deck
       takes its cells from signoff.
     - No "redefinition" warning in the logs of ``drift`` and ``slope``
   * - R25
     - The ring runs fastest at high supply and cold, 304.5 MHz at ff, 1.32 V, -20 C, above the
       planned 299 MHz ring-clock constraint.
     - moderate
     - The crossing ff, 1.32 V, -20 C, res bcs is a corner of the recorded runs (302.7 MHz with
       the cascoded mirror), and the flow constrains the ring clock at 365 MHz (2.74 ns), 20% above
       it. Divide-by-4 holds at the slow corner.
     - ``make counter-clock`` (``runs/counter_clock.txt``); ``flow`` (``slack_slow_ns``,
       ``slack_fast_ns``); the counter bench's 365 MHz case
   * - R26
     - A 2 us record voided a run at a slow, hot crossing with "too short to resolve 0.01 of
       48.08 MHz", because the resolution came from the tolerance alone.
     - moderate
     - The resolution is the window's main-lobe half-width (4/T), applied to the gaps between
       slots, DC, Nyquist and harmonics. The same rings still stop at 2 us, now because row 0's
       second harmonic lies 1.96 MHz from row 1's tone; a 2.2 us record passes.
     - ``tests/test_analysis.py`` (resolution cases)
   * - R27
     - The ring's second harmonic is nearly as strong as its fundamental and lies in the other
       row's range.
     - serious
     - Each lower row's harmonic series is fitted on the record and removed before the next row is
       looked for; a harmonic within 4/T of a tone stops the analysis.
     - ``tests/test_analysis.py`` (harmonic near and on the higher row); ``channel`` and
       ``recovery`` use the same analysis
   * - R28
     - The crosstalk row misses by several times: the strong reset moves the electrode's charge
       within R_s C_sen, and the victim's response to the shared saline goes with C_sen / C_node,
       the ratio that also sets the slope.
     - serious
     - No ring studied holds both rows; the locked row carries ``out_of_reach`` with the three
       recorded attempts and stays in ``signoff/pending`` with its best figure. A fourth attempt
       judged today's ring and three variants with a clamp and gentler resets by the bench's worst
       window at a 4 MHz landing: today's ring locks there, and the others pull 159 to 434 kHz,
       less only where the slope is less.
     - ``crosstalk`` at every corner; ``make ring-pair`` (``runs/ring_pair.txt``);
       ``doc/failures.md``
   * - R29
     - CI had no room for the model bench, its fault, the counter, the flow, the self-test and the
       jitter estimate.
     - serious
     - The model bench's bias comes from the model's own inverse (no trim), the second channel
       state and the self-test run at tt only, the self-test's other corners are a recorded run,
       and every long bench splits into transients that run side by side. Whole runs on clean
       clones still took 2642 to 2908 s against 2700 s, on 316 CPU-minutes. The channel, startup,
       tuning and mismatch decks now run at reltol 1e-3, where their rows' figures moved by at most 1.7%
       (a ring's frequency by 0.3%), and the channel deck on one thread; two whole runs then took
       1910 and 1773 s on 223 and 209 CPU-minutes.
     - CI wall time and each bench's CPU minutes in the verification document (section 'CI time');
       ``make accuracy`` (``runs/accuracy.txt``)
   * - R30
     - A change of C_sen within 1 fF needs the model's error to stay put between two states, and
       a held pixel moves when its neighbour steps.
     - serious
     - The model bench runs the channel's codes at 0, 25 and 50 fF at tt and prints the largest
       change of its error; the recovery bench steps row 0 by 5 fF, holds row 1, and prints both
       recovered changes.
     - ``model`` (``error_change_pct``); ``recovery`` (``change_error_ff``, a project row)
   * - R31
     - Near (p+1):p ratios the beat of two rings can be 60 cycles long, so a 100-cycle mean moves
       with where it falls, in the reference case too.
     - serious
     - Each crosstalk case records one period of its slowest beat past its first window (from a
       coarse run of the case, at most 60 cycles), and the shift is the largest difference between
       any 100-cycle window of the case and any of the reference. The ring-pair study judges its
       pairs the same way. Records of up to 200 cycles past the first window moved the figure by
       at most 3 kHz against CI's 60.
     - ``crosstalk`` (``shift_up_khz``, ``beat_up_cycles``, ``window_spread_reference_khz``);
       ``tests/test_windows.py``, ``tests/test_crosstalk.py``; ``make ring-pair``;
       ``make crosstalk-beat``
   * - R32
     - Rows whose ranges overlap can cross, and slot assignment then gives each tone to the wrong
       row with no error.
     - serious
     - The analysis stops where slots overlap unless each row's counted frequency is given.
     - ``tests/test_analysis.py`` (crossed and reversed rows, with and without counts)
   * - R33
     - A copy-ratio fault would be tracked by a model that takes I_D from a simulation of the
       patched mirror.
     - serious
     - The ratios are constants of the model (code/48, a 1:1 copy, falls at 3 I_D); only the
       bank's R0 and TC and the ring's trip voltage and capacitances come from block runs. The
       model bench compares model and row at the same code and vref.
     - Fault ``copy_width`` (a 4.4 um copy) fails ``model_error`` at every corner, recorded in
       ``runs/model_fault.txt``
   * - R34
     - On a fresh clone with an empty HOME both README commands stopped, on the missing GDS and on
       the missing Python packages.
     - serious
     - Every make target builds what it needs first: the pinned environment, the GDS and the
       compiled model. The README's commands are make targets, and ``.ci/run`` calls the same.
     - The README's two commands in a fresh clone with an empty HOME
   * - R35
     - At ss_cold one mix code of the bias_loop bench found its operating point only through
       ngspice's transient fallback ("check nodes xbank.b8 and xbank.n11"), and nothing in the
       bench showed that the loop sat at its point.
     - moderate
     - From all nodes at zero, Newton ran the loop away past 60 kV, where the kit's poly resistors
       pinch off and the bank's resistor-only nodes lose every conductance. The bench now sets
       nodesets near the loop's point (top, gate, the row lines, the mirror's master and its off
       legs), runs each code's operating point before its AC, and prints each code's loop error
       (top less vref). The bank's cell is unchanged.
     - ``bias_loop_error`` (``bias_loop.loop_error_mv``, at most 1 mV, every corner): 0.28, 0.35
       and 0.18 mV at tt, ss_cold and ff_hot, every code by plain Newton
   * - R36
     - At ss, 1.08 V, 85 C with row 0 at 37 fF and row 1 at 12 fF the analysis stopped on row 0's
       second harmonic 1.6 MHz from row 1's tone, though the tone it had found was right.
     - serious
     - Each tone is fitted jointly with every other row's fundamental and harmonics, and the
       separation rule is 2/T (two bins), where two sines correlate by 0.20 under the window.
     - ``tests/test_analysis.py`` (a harmonic at 1.5/T, 2.5/T and 4/T with the tone weaker and
       stronger, the threshold at 2/T +- 0.1/T, neighbouring tones 2.5/T apart); ``make
       channel-r36`` (``runs/channel_r36.txt``): both rows read, tones within 6.3 kHz of their rings
   * - R37
     - The locked crosstalk row cited its three attempts by title, where signoff takes records,
       so it reported "there is no file" and the pending row blamed the tool.
     - minor
     - The lock names the three records (``runs/ring_pull.txt``, ``runs/ring_reset.txt``,
       ``runs/ring_pair.txt``), and the pending row is a plain measured miss, out of reach.
     - signoff's lock check; ``crosstalk`` noted as out of reach in every whole run
   * - R38
     - An eight-row slot plan at a ratio of 1.35 leaves no gap between neighbouring ranges, and
       1.35^2 sits 9% below 2, so a lower row's second harmonic lands on a row two slots up at a
       bare 25 fF baseline and the analysis stops on the baseline itself.
     - serious
     - The plan is built from each row's measured range (one row, pixel extracted, nine codes at 0,
       25 and 50 fF, three corners) and the analysis's own rule: at the 25 fF baseline every tone
       clears every other row's counted band and every lower row's harmonic by 2/T plus half a
       code step on each side, at every corner. The eight slots lie within one octave (codes 51
       to 127), so no harmonic reaches a tone at the baseline; counts tell the overlapping ranges
       apart, column neighbours are never frequency neighbours, and the record is 0.85 us. The
       dead zones are tabled in the datasheet.
     - ``make slot-ranges`` (``runs/slot_ranges.txt``), ``make slot-plan`` (``runs/slot_plan.txt``),
       ``tests/test_slot_plan.py``; ``column8_rows_found``, ``column8_tone`` and
       ``column8_tone_error`` on the eight-row record at tt
   * - R39
     - With one pixel in four running, no array arrangement keeps running pixels 200 um apart.
     - serious
     - The phased mode, which follows the eight-row column, chooses the array's rule.
     - The phased mode (array neighbour run, datasheet)
   * - R40
     - The square law of the pull covers only the mean shift; the worst window also holds a beat
       term that goes with the first power of the coupling.
     - moderate
     - The phased mode, which follows the eight-row column, measures it with its own crosstalk bench.
     - The phased mode (``crosstalk_phased`` at every corner)
   * - R41
     - The TIA bench ran its AC with no column current, where the bandwidth is highest, so a TIA
       for eight rows could pass its rows while the eight-row column missed 250 MHz.
     - serious
     - The TIA was revised for eight sources (a 400u/0.5u load at 1.1 mA with a bypassed bias line,
       a 48u/0.13u input at 1.2 mA, 11 squares of rppd) with a column bleed of about 80 uA for
       the eight-row column. The ``tia`` bench judges the TIA with no current and with two
       sources' 40 uA and prints the worse; the ``column8_tia`` bench does the same with no source
       and all eight on, with the bleed.
     - ``tia_gain``, ``tia_bandwidth``, ``tia_phase_margin`` (worse of idle and two sources);
       ``column8_margin`` and ``column8_tia_*`` at every corner; ``make column8-tia-crossings``
       (``runs/column8_tia.txt``, eight corners) and ``make crossings``
   * - R42
     - The CI budget: the phased crosstalk and the eight-row record would take CI to 42 to 55
       minutes against 45.
     - serious
     - The eight-row record's transient was measured before it joined CI (15.5 CPU-minutes with a
       1 us record, 13 to 14 with the 0.85 us record that CI runs), and the README's CPU table
       gives each bench's share of the whole run. The phased crosstalk comes with the phased mode.
     - CI wall time and CPU table in the verification document
