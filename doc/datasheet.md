# wicapring: capacitance-to-frequency readout channel

IHP SG13G2, 1.2 V, -20 to 85 C. Hard IP: one column of a capacitive biosensor imager.

wicapring turns the capacitance of a passivated electrode into the frequency of a ring
oscillator. Cells or particles that settle on the 40 um electrode add 0 to 50 fF, and the pixel's
frequency falls by at least 400 kHz/fF across that range at every corner. Every pixel of a column
drives one shared column line through a gated current source, each row in its own frequency slot,
and one transimpedance amplifier (TIA) turns the summed current into a voltage for an FFT. The
row's starving current comes from an external reference forced across a bank that mixes rsil and
rhigh resistors, whose opposite temperature coefficients cancel the ring's own drift. A pixel
trimmed at 27 C stays within 3% of its frequency from -20 to 85 C without any further trim.

## Block diagram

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

| Block | Function |
|---|---|
| `bias_ota` | Two-stage Miller OTA that forces vref across the resistor bank through a pass NMOS |
| `bias_rbank` | Five complementary rsil/rhigh pairs, R0 = 20 kOhm at every mix code, TC set by the mix code |
| `mirror_bank` | 48-unit PMOS master at vref/R0, binary outputs of code/48 with low-voltage cascodes, the row's vp and vn diodes |
| `ring` | Five-stage current-starved ring, one node on the electrode, NAND enable, buffer and tri-state self-test tap |
| `colsrc` | 20 uA cascode source steered between the column and vdd by the ring's output |
| `tia` | NMOS common-source TIA with an rppd feedback resistor, and the ibias master |
| `edge_counter` | SystemVerilog self-test counter on the tap line, divide-by-4 prescaler, 16-bit count |

## Pins

| Pin | Type | Direction | Range | Description |
|---|---|---|---|---|
| vdd | supply | | 1.08 to 1.32 V | Analog supply, 1.20 V nominal |
| vss | supply | | 0 V | Ground and substrate |
| vref | analog | in | 0.18 to 0.22 V | Reference forced across each row's bank, shared by all rows, 0.20 V nominal |
| ibias | analog | in | 10 uA | Current into the pin, sets the OTA tails, the column sources and the TIA |
| en0, en1 | digital | in | 0 or vdd | Row enable, static while a record is taken |
| sel0, sel1 | digital | in | 0 or vdd | Puts the row's ring on `tap`, one row at a time |
| mix0_[4:0], mix1_[4:0] | digital | in | 0 to 31 | Resistor mix, `MIX_NOM` = 5 on every die |
| ratio0_[6:0], ratio1_[6:0] | digital | in | 1 to 127 | Mirror ratio, row current = code/48 x vref/R0, trimmed per die |
| electrode0, electrode1 | analog | inout | 0 to 50 fF to the saline | Electrode plates (40 um TopMetal2 under the passivation) |
| tap | digital | out | 0 to vdd, up to 303 MHz | Self-test line, into `edge_counter` |
| out | analog | out | 0.49 to 0.75 V | TIA output, into 250 fF; its DC level rises by about 50 mV for each column source on |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.20 V (1.08 to 1.32 V) |
| Temperature | 27 C (-20 to 85 C) |
| vref | 0.20 V through 1 kOhm |
| ibias | 10 uA |
| Column load | 1 pF of wiring for eight rows at 50 um pitch, TIA input included |
| Output load | 250 fF |
| Electrode | C_sen 0 to 50 fF in series with the saline's spreading resistance rho/(4r) (rho = 0.7 Ohm m, 7.75 kOhm for one plate) and the double layer |
| Row codes in the channel bench | ratio 25 (row 0) and 50 (row 1), mix 5 |

## Electrical characteristics

Every row of the specification, at the corners tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -20 C,
resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 85 C, bcs). In the netlist column, "extracted
pixel, other blocks schematic" is the drawn pixel's capacitance extraction with the bias network,
mirror bank and TIA as schematics, "extracted" the drawn pixel alone, "schematic" the blocks'
schematics alone, and the model, counter, flow, self-test and recovery rows name their netlists
in words. Rows that stand at one corner give their reason in the configuration. A missed row is printed as missed with its
figure. The drift row's least and greatest values are those of the three supplies at each corner,
the worst of -20, 27 and 85 C at each.

<!-- rows: generated by tools/datasheet.py, do not edit by hand -->

Generated by `tools/datasheet.py` from `spec/values.csv` of the whole `.ci/run` on a clean clone of 22 December 2026 (CI wall time 1773 s).

| Row | Function | Limit | Least | Typical (tt) | Greatest | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| tuning_low | lowest frequency at 25 fF, lowest ratio code (extracted pixel) | <= 15 MHz | 3.102 | 4.428 | 7.296 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | met |
| tuning_high | highest frequency at 25 fF, highest ratio code (extracted pixel) | >= 150 MHz | 164.7 | 202 | 232.4 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | met |
| slope | least \|df/dC\| over 0 to 50 fF, bias set for 100 MHz at each point (extracted pixel) | >= 400 kHz/fF | 445.2 | 478.8 | 503.2 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | met |
| drift | largest deviation of a trimmed 80 MHz pixel from its 27 C frequency, -20 to 85 C | <= 3 % | 0.56 | 0.769 | 1.45 | ff_hot vdd=1.08, ff_hot vdd=1.2, ff_hot vdd=1.32, ss_cold vdd=1.08, ss_cold vdd=1.2, ss_cold vdd=1.32, tt vdd=1.08, tt vdd=1.2, tt vdd=1.32 | extracted pixel, other blocks schematic | met |
| f0_sigma | pixel-to-pixel f0 sigma on one shared bias, before trim (schematic, mismatch) | <= 2 % | 0.527 | 0.527 | 0.527 | tt, sigma of 30 samples | extracted pixel, other blocks schematic | met |
| crosstalk | shift of a 90 MHz pixel, over 100 cycles, when a 110 MHz neighbour steps by 25 fF | <= 100 kHz | 308.3 | 669.4 | 669.4 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | missed, out of reach |
| tia_gain | TIA transimpedance into a 1 pF column | >= 2000 Ohm | 2446 | 2724 | 3003 | tt, ss_cold, ff_hot | schematic | met |
| tia_bandwidth | TIA -3 dB bandwidth into a 1 pF column | >= 250 MHz | 420.9 | 439 | 450.5 | tt, ss_cold, ff_hot | schematic | met |
| tia_phase_margin | TIA loop phase margin into a 1 pF column | >= 55 deg | 68.22 | 69.49 | 71.4 | tt, ss_cold, ff_hot | schematic | met |
| power | channel power with one pixel at 100 MHz | <= 3.5 mW | 1.09 | 1.09 | 1.09 | tt | extracted pixel, other blocks schematic | met |
| channel_typ | smaller of the two pixels' tones at the TIA output, each at its ring's own frequency | >= 10 mV | 21.36 | 21.36 | 21.36 | tt | extracted pixel, other blocks schematic | met |
| channel | smaller of the two pixels' tones at the TIA output, at every corner | >= 10 mV | 18.91 | 21.36 | 22.87 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | met |
| bias_loop_pm | phase margin of the reference loop (OTA, pass device, resistor bank), worst mix code | >= 55 deg | 68.86 | 73.5 | 76.97 | tt, ss_cold, ff_hot | schematic | met |
| startup | from supply ramp to pixel frequency within 1% of its final value | <= 2 us | 1.014 | 1.029 | 1.042 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | met |
| model_error | Verilog-A model against the extracted pixel, 0 to 50 fF, bias set for 100 MHz | <= 2 % | 0.227 | 0.326 | 0.704 | tt, ss_cold, ff_hot | model against the extracted pixel | met |
| counter_bench | self-checking edge-counter bench failures | <= 0 | 0 | 0 | 0 | tt | RTL, ring rates from the model | met |
| counter_reset | outputs unknown after reset | <= 0 | 0 | 0 | 0 | tt | RTL, ring rates from the model | met |
| flow_slack_slow | worst setup or hold slack at the slow corner, 5% derate | >= 0 ns | 0.29 | 0.29 | 0.29 | tt | routed netlist | met |
| flow_slack_fast | worst setup or hold slack at the fast corner, 5% derate | >= 0 ns | 0.12 | 0.12 | 0.12 | tt | routed netlist | met |
| flow_violations | routing violations after detailed route | <= 0 | 0 | 0 | 0 | tt | routed netlist | met |
| jitter | period jitter at 100 MHz, estimated from .noise | <= 5 ps | 12.21 | 12.46 | 12.83 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | missed (stretch row) |
| recovery_change | largest error of a recovered change of C_sen (stepped and held row), through the model from the TIA output | <= 1 fF | 0.067 | 0.067 | 0.067 | tt | extracted pixels through the model | met |
| selftest | edge_counter's count of the extracted pixel at code 127, 25 fF, against the ring's frequency on tap over its window; one count of quantisation and one of the synchronisers | <= 2 counts | 0.08394 | 0.08394 | 0.08394 | tt | extracted pixel with the RTL | met |
| pixel_slope | least \|df/dC\| over 0 to 50 fF of the pixel alone, bias set for 100 MHz at each point (extracted) | >= 400 kHz/fF | 446.5 | 476.8 | 494.4 | tt, ss_cold, ff_hot | extracted | met |

<!-- end of generated rows -->

## Typical curves

These plots come from the logs of the same whole run (`make datasheet`).

![Frequency against C_sen](frequency_vs_capacitance.png)

The ring's frequency against C_sen at the bias that the model gives for 100 MHz at 25 fF, at the
three corners. Points are the extracted pixel and lines the model (model bench).

![Local slope](slope.png)

The local slope |df/dC| with the bias set for 100 MHz at each point, extracted pixel (slope
bench).

![Drift](drift.png)

Deviation of a trimmed 80 MHz pixel from its 27 C frequency at the nine process and supply
points, extracted pixel (drift bench). The band is the specification's 3%.

![TIA response](tia_response.png)

The TIA's closed-loop transimpedance into the 1 pF column and 250 fF (tia bench, schematic).

![Column spectrum](column_spectrum.png)

The TIA output's spectrum over the 2 us record at tt, with both rows on (channel bench, extracted
pixels). Each ring's output is far from 50% duty, so its second harmonic is nearly as strong as
its fundamental.

![Pixel layout](pixel_layout.png)

The drawn pixel on its 50 um pitch: ring, column source and the 40 um TopMetal2 plate with its
slit and grounded guard.

## Trim

The mix code is one code for every die: `MIX_NOM` = 5 on every row's mix pins. It sets the bank's
TC so that the falling row current cancels the ring's drift at constant current, and no rule
from the ratio trim moves it.

The ratio code is trimmed per die and per row at 27 C and 1.20 V, by proportion:

1. Set the code to a first guess (45 gives about 100 MHz at 25 fF at tt).
2. Read the row's frequency f (self-test count, or the row alone in a record).
3. Set the code to round(code x f_target / f), because the frequency is close to proportional to
   the row current and the row current is code/48 x vref/R0.
4. Read again to confirm. One LSB is 2.2 to 4.2% near 80 MHz.

Where a row must sit within 0.3% of a frequency, vref can then be scaled within 0.18 to 0.22 V,
but vref is shared by every row. In the whole run of the table above, an 80 MHz pixel trimmed to
code 34 at tt, 45 at ss_cold and 25 at ff_hot (drift bench).

## Reading the pixels

Enable the rows, take a record of the TIA output (2 us is enough for the two-row slot plan) and
pass it to `wicapring.analysis.measure` with each row's model table. The analysis windows the
record, finds each row's tone from the lowest slot up, removes that row's whole harmonic series
by a least-squares fit before it looks for the next row, and turns each frequency into C_sen
through the model. It stops with a plain error when two tones lie within 2/T (T the record's
length) or when rows whose slots overlap have no count to tell them apart. A user measures cells
as a change against a bare baseline, with `wicapring.analysis.change`.

The channel's codes put row 0 at 74.7 MHz and row 1 at 93.6 MHz (channel bench, same run) with C_sen at the ends
that bring them closest (0 fF on row 0, 50 fF on row 1) at tt. The analysis document gives the slot
plan at the three corners with the rows' harmonics ([Slot plan](analysis.md#slot-plan)).

## Self-test

`edge_counter` counts the selected row's ring on `tap` over a window of `clk` cycles:

| Port | Direction | Description |
|---|---|---|
| clk | in | Bench clock, 10 to 50 MHz |
| rst_n | in | Asynchronous reset, released through a synchroniser in each clock domain |
| start | in | A rising edge clears the ring side and opens a window |
| tap | in | The self-test line |
| count[15:0] | out | Prescaled edges in the window |
| done | out | The count is valid |
| stopped | out | The ring did not answer within the timeout, the count is 0 |

| Parameter | Default | Description |
|---|---|---|
| WINDOW_CYCLES | 1000 | Window length in clk cycles |
| SLOWEST_RING_CYCLES | 10 | The slowest ring period, in clk cycles, that must still be counted |

Procedure: set one row's `sel` high and every other `sel` low, raise `start`, and wait for `done`.
The ring's frequency is 4 x count x f_clk / WINDOW_CYCLES, within one count of quantisation and
one of the synchronisers. A `stopped` count means a dead row. The counter is closed through the
kit's OpenROAD flow at slow and fast corners with a 5% derate, for a ring clock of 365 MHz, 20%
above the highest ring rate (302.7 MHz at ff, 1.32 V, -20 C, code 127, 0 fF, extracted pixel).

## Model

`model/wicapring_pixel.va` is a static Verilog-A model, compiled with OpenVAF (`make model`). It
gives the ring's frequency in MHz from C_sen (in fF, as a voltage) and the supply, at the
temperature of the analysis, with the row set by its ratio code and vref. The design's ratios
are constants of the model, and its other parameters (the bank's R0 and TC, the trip voltage and
the node capacitances) come from block runs at each corner (`wicapring/calibration.py`). The
model bench compares it with the extracted pixel from 0 to 50 fF at every corner (the
model_error row).

## Limitations

- Crosstalk: a 90 MHz pixel moves by several hundred kHz when a neighbour a few MHz above it
  steps by 25 fF, against the specification's 100 kHz. The electrode's reset pulls the victim
  through the shared saline, and in every ring studied the pull rises with the slope; two of
  today's rings on ideal currents lock when the neighbour lands 4 MHz above the victim. Keep
  adjacent rows' slots well apart, or read adjacent rows in alternate records.
- Period jitter, estimated from `.noise`, is about 12 to 13 ps at 100 MHz against the stretch
  target of 5 ps.
- The column carries two rows. An eight-row column needs a column bleed of about four rows'
  current and more headroom at the TIA's load at 1.08 V (`make column-rows`, described in the
  verification document, [Column for eight rows](verification.md#column-for-eight-rows)).
- Each row's slots hold other rows' harmonics at some corners and capacitances, and a record
  whose harmonic lands within 2/T of another row's tone is refused, not answered. Repeat it at
  other codes or with a longer record.
