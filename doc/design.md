# wicapring design

Each slow edge of the ring starts from vss and ends where the next stage's trip NMOS begins to
carry the row current, a gate voltage measured from vss, so the ring's TC at constant current
hardly moves with the supply. The sensed stage resets its electrode straight to vss through a
buffered detector, so the electrode's series resistance costs slope on one edge only.

## Blocks

| Cell | File | Function |
|---|---|---|
| `bias_ota` | `spice/bias_ota.spice` | Two-stage Miller OTA with a PMOS input pair and cascoded second stage, forcing vref on the bank |
| `bias_rbank` | `spice/bias_rbank.spice` | Complementary rsil and rhigh segments, one bypass switch of each pair on, R0 = 20 kOhm for every `mix` code |
| `mirror_bank` | `spice/mirror_bank.spice` | Pass NMOS, 48-unit PMOS master at I_ref = vref/R0, binary outputs of code/48 I_ref, low-voltage cascodes on the master and every output so that the ratio holds over the supply, `vn` row diode, cascoded copy into the `vp` diode, MIM decoupling |
| `ring` | `spice/ring.spice` | Five stages, each a starving PMOS at I_D against a trip NMOS (W/L 1) onto a 4 I_D starving NMOS, with a NAND enable in stage 1; the sensed stage resets the electrode to vss through a detector and inverter; the other four nodes carry only their drawn wiring (3 to 6 fF); buffer and tri-state self-test tap |
| `colsrc` | `spice/colsrc.spice` | 20 uA cascode NMOS source steered between the column and a dump to vdd |
| `tia` | `spice/tia.spice` | Current-biased NMOS common-source TIA (48u/0.13u input at 1.2 mA, 400u/0.5u PMOS load with a bypassed bias line) with an 11-square rppd feedback resistor, and the `ibias` master diode; sized for eight column sources |
| `colbleed` | `spice/colbleed.spice` | About 80 uA from vdd into the column of eight rows, a 7.5x PMOS copy of an ibias copy, so that the column's excursion stays centred on the TIA's operating point |
| `edge_counter` | `rtl/edge_counter.sv`, `rtl/synchroniser.sv` | Self-test counter on the `tap` line: divide-by-4 prescaler in the ring's domain, 16-bit count over a window of `clk` cycles, timeout that raises `stopped` |
| pixel model | `model/wicapring_pixel.va` | Static Verilog-A model of the ring's frequency against C_sen, supply and temperature, compiled by OpenVAF |

`spice/bias.spice`, `spice/pixel.spice` and `spice/wicapring.spice` instantiate the leaves for
one row's bias, one pixel and the two-row column. `spice/column8.spice` holds the eight-row
column's two levels, `column8_row` (a row's bias network and its pixel) and `column8` (the TIA,
the bleed and the column's wire loads). ngspice keeps at most 100 ports a subcircuit, so the
column's 126 pins stay at the netlist that places its eight rows and its column
(`benches/column8.py`). The `ibias` pin lands on the master diode in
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

The eight-row column has the same pins with `en[7:0]`, `sel[7:0]`, `mix_r[4:0]`, `ratio_r[6:0]`
and `electrode[7:0]` for r = 0 to 7.

## Resistor mix and trim

The bank holds five complementary pairs of equal rsil and rhigh segments. Each mix bit puts its
rsil segment in and bypasses the rhigh one, or the other way round, so exactly one switch of each
pair conducts in every code, and R0 stays at 20.00 kOhm (within 0.04%) while the TC steps by
about 113 ppm/K from -1012 ppm/K (code 0) to +2503 ppm/K (code 31) at tt. The table of every code
at three corners is `runs/rbank_tc.txt` (`make rbank-tc`).

The ring alone on an ideal row current has a TC of -214 to -304 ppm/K at the nine process and
supply points, a band of 91 ppm/K (`runs/ring_study.txt`, `make ring-study`). The row adds the
mirror's own terms: low-voltage cascodes on the master and its outputs keep the ratio code/48 from
moving with the outputs' drain voltage, and the copy of I_D into the vp diode is cascoded so that
its ratio's TC does not follow the supply. Drift runs at the nine points for each mix code tried
are in `doc/failures.md` ('Choosing `MIX_NOM`'). `MIX_NOM` = 5 (-444 ppm/K at tt) is the minimax
of those made with the drawn pixel and the cascoded mirror: 1.45% at worst (ss_cold, 1.08 V),
against 1.83% with code 6 (ff_hot, 1.32 V). It is one code for every die, with no rule from the
trim (`wicapring/bench.py` and the mix pins of every deck). In the whole run of the [Results](../README.md#results) it gave 1.45% at worst (ss_cold,
1.08 V).

The ratio code is trimmed per die at 27 C and 1.20 V by proportion: one transient at a first
guess, then the code scaled by the frequency ratio and read again until it no longer changes. In that run an 80 MHz pixel trimmed to code 34 at tt, 45 at ss_cold and 25 at ff_hot,
where one LSB is 2.2 to 4.0%. Where a row sets
the bias for a frequency (slope), vref is then scaled within 0.18 to 0.22 V until the frequency is
within 0.3%. Trim steps run at reltol = 1e-3 because they only choose a code, and every judged
figure comes from a run at reltol = 1e-4.

## Pixel model

`model/wicapring_pixel.va` is a static Verilog-A model, compiled by OpenVAF (`make model`) and run
in ngspice as an OSDI device. C_sen enters in fF as a voltage, the supply as a voltage, and the
frequency leaves in MHz as a voltage, at the analysis's temperature (dT from 27 C):

    I_D    = code/48 * vref / (R0 (1 + tc1 dT + tc2 dT^2))
    V_trip = V_th + vth_tc dT + V_ov sqrt(I_D / 10 uA)
    C_eff  = C_0 + C_sen - lag * R_s (I_D / V_trip) C_sen^2 / (C_p + C_sen)
    T      = V_trip C_eff / I_D + (vdd - V_trip) C_fall / (3 I_D),   f = 1/T

Each slow edge charges its node at I_D from vss until the next stage's trip NMOS carries the row
current, a gate voltage measured from vss, so the supply enters only through the falls, which run
at the 4 I_D starving NMOS less the trip (3 I_D) from vdd. C_0 sums the slow nodes. C_sen charges
through the saline's spreading resistance R_s = rho/(4r) = 7.75 kOhm and lags the electrode's node,
so the node reaches its trip early by about R_s C_sen^2 / C_node (finding R11). The design's
ratios (code/48, the 1:1 copy into the row diodes, the falls at 3 I_D) and R_s are constants of
the model, never fitted.

Its parameters come from block runs at the corner of the run (`wicapring/calibration.py`): R0,
tc1 and tc2 from DC runs of the bank at its mix code at -20, 27 and 85 C, and V_th, V_ov, vth_tc,
C_0, C_p, C_fall and lag from transients of the drawn pixel's extraction on ideal row currents of
6, 9.5 and 14 uA at 0, 25 and 50 fF, at the corner's supply and temperature and at one more of
each. The pixel is then set on its own row (bias network and mirror bank) by the code and vref
that the model's inverse gives for 100 MHz at 25 fF, with no trim, and the model is run at the
same code and vref. The `model` bench compares the two from 0 to 50 fF at every corner
(`model_error`, at most 2%). In the whole run of the [Results](../README.md#results) the error was 0.33, 0.23 and 0.70%
at tt, ss_cold and ff_hot (largest over 0 to 50 fF), with the row at codes 46, 60 and 35; the fit
of the ring's parameters to its own runs was within 0.04, 0.29 and 0.12%. The curve is in the
datasheet.

The bench also prints the channel's slot plan from the model (`slot_code25_*`, `slot_code50_*`)
and, at tt, the model's error at the channel's codes 25 and 50 at 0, 25 and 50 fF, whose largest
change between two capacitances (`error_change_pct`) is what a recovered change of C_sen sees.

A planted fault (`tests/faults/copy_width.patch`) widens the row diode's copy from 4 to 4.4 um,
a 10% copy ratio that no block run of the model sees. Run once (`make model-fault`,
`runs/model_fault.txt`), it lifted `error_pct` to 8.52, 8.93 and 8.09% at tt, ss_cold and ff_hot,
and it fails `model_error` in every CI run.

### Recovering C_sen

`benches/recovery.py` runs the channel (both rows, the TIA, 0.6 us of the output) at tt in two
states: row 0 steps from 20 to 25 fF and row 1 holds at 30 fF. The analysis ([Analysis](analysis.md)) finds each
row's tone in each record and inverts it through a model table of the row's code, made by the
compiled model at the bench's corner, and `change` gives each row's change of C_sen. The recovered
change errs by the model's error change between the two states over the row's relative slope,
plus the pull of the held row by the stepped one over the slope, plus the error of the tone's
frequency: e_m / S_rel + p / S + df / S, with e_m the change of the model's error in percent,
S_rel the slope in percent of f per fF (0.5 to 0.8%/fF at the channel's codes), p the pull and
S the slope in Hz/fF. An error change of 0.3% thus allows about 0.5 fF. In the whole run of the [Results](../README.md#results) the model bench's error change at the
channel's codes was 0.109% (code 25) and 0.075% (code 50), and the recovery bench recovered row
0's 5 fF step as 4.948 fF and gave the held row a false change of -0.067 fF (`change_error_ff`
0.067 against the 1 fF of the row). Each row's absolute C_sen was at most 0.57 fF off
(`c1_error_ff_baseline`), which is the model's whole error and cancels in a change.

## Self-test

`edge_counter` (`rtl/edge_counter.sv`) counts the selected row's ring on the `tap` line over a
window of `WINDOW_CYCLES` cycles of the chip's bench clock `clk`. A divide-by-4 toggle prescaler
runs in the ring's domain and is cleared asynchronously at every `start`; its output crosses into
`clk` through a synchroniser and is counted on its edges into a 16-bit count. `rst_n` is asserted
asynchronously and released through a synchroniser in each domain, and the counting side's reset
through one clocked by the prescaled clock. If no prescaled edge arrives within
`SLOWEST_RING_CYCLES` plus both synchronisers, `done` rises with `stopped` and a count of 0. The
ring's frequency is 4 x count x f_clk / `WINDOW_CYCLES`, within one count of quantisation and one
of the synchronisers. The procedure is in the datasheet.

- `counter` (`benches/counter.py`, `benches/counter_tb.sv`): the self-checking bench in Icarus,
  with behavioural rings at the rates that the compiled model gives at the corner for codes 1 and
  127 at 25 fF and at the ring-clock constraint, covering `en` = 0, ratio 1, ratio 127, a dead row
  straight after a good one, and reset in the middle of a window. Its reset test fails on any
  unknown output. Rows `counter_bench` and `counter_reset` count failures and unknowns.
- `flow` (`flow/run.sh`, `benches/flow.py`): the counter through the kit's stock ORFS flow for
  ihp-sg13g2, timed at the slow and fast library corners with a 5% derate, with the ring's clock
  constrained at 365 MHz (2.74 ns), 20% above the highest ring rate measured, 302.7 MHz at ff,
  1.32 V, -20 C, res bcs, code 127, 0 fF (`make counter-clock`, `runs/counter_clock.txt`: 194.1 MHz
  at ss_cold, 228.6 MHz at tt and 1.08 V, 249.9 MHz at ff, 1.08 V, 85 C). Rows `flow_slack_slow`,
  `flow_slack_fast` and `flow_violations`. In the whole run of the [Results](../README.md#results): 0.29 ns of slack at the slow
  corner, 0.12 ns at the fast, and no violation. The bench's model rates at tt were 3.93 MHz at
  code 1 and 210.6 MHz at code 127, and it found no failure and no unknown.
- `selftest` (`benches/selftest.py`): the extracted pixel's row at code 127 and 25 fF drives its
  `tap` line into `edge_counter` in Icarus through ngspice's `d_cosim` (one input and one output
  vector, bridges set to 1 ps for a 300 MHz line), and the count over a 16-cycle window at 20 MHz
  is judged against the ring's frequency on `tap` over the same window (at most 2 counts: one of
  quantisation, one of the synchronisers). CI runs it at tt. In the whole run of the [Results](../README.md#results) the count was 41 against 40.92
  (ring at 204.6 MHz on `tap`); the three corners are a recorded run ([Recorded runs](verification.md#recorded-runs)).

A planted logic fault (`tests/faults/count_not_cleared.patch`, the count not cleared at `start`)
fails `counter_bench` in every CI run.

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
