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
| `tia` | NMOS common-source TIA with an rppd feedback resistor, and the ibias master; sized for eight column sources |
| `colbleed` | About 80 uA from vdd into the eight-row column, so that its excursion stays centred |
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
| out | analog | out | 0.51 to 0.77 V (two rows), 0.26 to 0.84 V (eight rows) | TIA output, into 250 fF; its DC level rises by about 53 mV for each column source on, and the eight-row column's bleed sets it about 215 mV lower |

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

Generated by `tools/datasheet.py` from `spec/values.csv` of the whole `.ci/run` on a clean clone of 23 December 2026 (CI wall time 1629 s).

| Row | Function | Limit | Least | Typical (tt) | Greatest | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| tuning_low | lowest frequency at 25 fF, lowest ratio code (extracted pixel) | <= 15 MHz | 3.107 | 4.434 | 7.303 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | met |
| tuning_high | highest frequency at 25 fF, highest ratio code (extracted pixel) | >= 150 MHz | 164.4 | 202.1 | 232.7 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | met |
| slope | least \|df/dC\| over 0 to 50 fF, bias set for 100 MHz at each point (extracted pixel) | >= 400 kHz/fF | 445.6 | 470.8 | 491.6 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | met |
| drift | largest deviation of a trimmed 80 MHz pixel from its 27 C frequency, -20 to 85 C | <= 3 % | 0.556 | 0.771 | 1.456 | ff_hot vdd=1.08, ff_hot vdd=1.2, ff_hot vdd=1.32, ss_cold vdd=1.08, ss_cold vdd=1.2, ss_cold vdd=1.32, tt vdd=1.08, tt vdd=1.2, tt vdd=1.32 | extracted pixel, other blocks schematic | met |
| f0_sigma | pixel-to-pixel f0 sigma on one shared bias, before trim (schematic, mismatch) | <= 2 % | 0.5391 | 0.5391 | 0.5391 | tt, sigma of 30 samples | extracted pixel, other blocks schematic | met |
| crosstalk | shift of a 90 MHz pixel, over 100 cycles, when a 110 MHz neighbour steps by 25 fF | <= 100 kHz | 326.6 | 615.2 | 615.2 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | missed, out of reach |
| tia_gain | TIA transimpedance into a 1 pF column | >= 2000 Ohm | 2368 | 2627 | 2867 | tt, ss_cold, ff_hot | schematic | met |
| tia_bandwidth | TIA -3 dB bandwidth into a 1 pF column | >= 250 MHz | 448.7 | 487.9 | 512.2 | tt, ss_cold, ff_hot | schematic | met |
| tia_phase_margin | TIA loop phase margin into a 1 pF column | >= 55 deg | 64.88 | 65.16 | 66.06 | tt, ss_cold, ff_hot | schematic | met |
| power | channel power with one pixel at 100 MHz | <= 3.5 mW | 1.523 | 1.523 | 1.523 | tt | extracted pixel, other blocks schematic | met |
| channel_typ | smaller of the two pixels' tones at the TIA output, each at its ring's own frequency | >= 10 mV | 20.86 | 20.86 | 20.86 | tt | extracted pixel, other blocks schematic | met |
| channel | smaller of the two pixels' tones at the TIA output, at every corner | >= 10 mV | 18.79 | 20.86 | 22 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | met |
| bias_loop_pm | phase margin of the reference loop (OTA, pass device, resistor bank), worst mix code | >= 55 deg | 68.86 | 73.5 | 76.97 | tt, ss_cold, ff_hot | schematic | met |
| startup | from supply ramp to pixel frequency within 1% of its final value | <= 2 us | 1.006 | 1.019 | 1.042 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | met |
| model_error | Verilog-A model against the extracted pixel, 0 to 50 fF, bias set for 100 MHz | <= 2 % | 0.237 | 0.343 | 0.712 | tt, ss_cold, ff_hot | model against the extracted pixel | met |
| counter_bench | self-checking edge-counter bench failures | <= 0 | 0 | 0 | 0 | tt | RTL, ring rates from the model | met |
| counter_reset | outputs unknown after reset | <= 0 | 0 | 0 | 0 | tt | RTL, ring rates from the model | met |
| flow_slack_slow | worst setup or hold slack at the slow corner, 5% derate | >= 0 ns | 0.29 | 0.29 | 0.29 | tt | routed netlist | met |
| flow_slack_fast | worst setup or hold slack at the fast corner, 5% derate | >= 0 ns | 0.12 | 0.12 | 0.12 | tt | routed netlist | met |
| flow_violations | routing violations after detailed route | <= 0 | 0 | 0 | 0 | tt | routed netlist | met |
| jitter | period jitter at 100 MHz, estimated from .noise | <= 5 ps | 12.21 | 12.46 | 12.81 | tt, ss_cold, ff_hot | extracted pixel, other blocks schematic | missed (stretch row) |
| bias_loop_error | largest \|v(top) - vref\| of the reference loop over every mix code, at the operating point its margin is taken at | <= 1 mV | 0.1783 | 0.2755 | 0.3451 | tt, ss_cold, ff_hot | schematic | met |
| recovery_change | largest error of a recovered change of C_sen (stepped and held row), through the model from the TIA output | <= 1 fF | 0.082 | 0.082 | 0.082 | tt | extracted pixels through the model | met |
| selftest | edge_counter's count of the extracted pixel at code 127, 25 fF, against the ring's frequency on tap over its window; one count of quantisation and one of the synchronisers | <= 2 counts | 0.08346 | 0.08346 | 0.08346 | tt | extracted pixel with the RTL | met |
| pixel_slope | least \|df/dC\| over 0 to 50 fF of the pixel alone, bias set for 100 MHz at each point (extracted) | >= 400 kHz/fF | 446.5 | 476.8 | 494.4 | tt, ss_cold, ff_hot | extracted | met |
| column8_margin | column DC with all eight sources on, less the column source's saturation voltage | >= 50 mV | 101.6 | 242.4 | 361.6 | tt, ss_cold, ff_hot | schematic | met |
| column8_tia_gain | TIA transimpedance into the 1 pF column, the worse of no source and all eight on | >= 2000 Ohm | 2310 | 2600 | 2821 | tt, ss_cold, ff_hot | schematic | met |
| column8_tia_bandwidth | TIA -3 dB bandwidth into the 1 pF column, the worse of no source and all eight on | >= 250 MHz | 391 | 425 | 437.6 | tt, ss_cold, ff_hot | schematic | met |
| column8_tia_phase_margin | TIA loop phase margin into the 1 pF column, the worse of no source and all eight on | >= 55 deg | 68.89 | 69.45 | 69.98 | tt, ss_cold, ff_hot | schematic | met |
| column8_rows_found | rows that the analysis finds in one record, all eight running at their slots | >= 8 rows | 8 | 8 | 8 | tt | extracted pixel, other blocks schematic | met |
| column8_tone | smallest of the eight tones at the TIA output | >= 10 mV | 20.95 | 20.95 | 20.95 | tt | extracted pixel, other blocks schematic | met |
| column8_tone_error | largest difference between a row's tone and its ring's own frequency over the record | <= 400 ppm | 211.8 | 211.8 | 211.8 | tt | extracted pixel, other blocks schematic | met |
| column8_power | power of the eight-row column with every row running at its slot | <= 3.5 mW | 3.203 | 3.203 | 3.203 | tt | extracted pixel, other blocks schematic | met |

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
3. Set the code to round(code x f_target / f). The frequency rises more slowly than the row
   current (code/48 x vref/R0), so one step falls short.
4. Repeat steps 2 and 3 until the code no longer changes. One LSB is 2.2 to 4.2% near 80 MHz.

Where a row must sit within 0.3% of a frequency, vref can then be scaled within 0.18 to 0.22 V,
but vref is shared by every row. In the whole run of the table above, an 80 MHz pixel trimmed to
code 34 at tt, 45 at ss_cold and 25 at ff_hot (drift bench).

## Reading the pixels

Enable the rows, take a record of the TIA output (2 us is enough for the two-row slot plan) and
pass it to `wicapring.analysis.measure` with each row's model table. The analysis windows the
record, finds each row's tone from the lowest slot up, fits it jointly with every other row's
fundamental and harmonics by least squares, and turns each frequency into C_sen through the
model. It stops with a plain error when two tones lie within 2/T (T the record's
length) or when rows whose slots overlap have no count to tell them apart. A user measures cells
as a change against a bare baseline, with `wicapring.analysis.change`.

The channel's codes put row 0 at 74.7 MHz and row 1 at 93.6 MHz (channel bench, same run) with C_sen at the ends
that bring them closest (0 fF on row 0, 50 fF on row 1) at tt. The analysis document gives the slot
plan at the three corners with the rows' harmonics ([Slot plan of the two-row channel](analysis.md#slot-plan-of-the-two-row-channel)).

## Eight-row column

`column8` puts eight rows on one column at the 50 um pitch, each with its own bias network and
pixel, with one TIA, the 1 pF column, the 40 fF self-test line and a column bleed (`colbleed`, about
80 uA from vdd into the column). Its pins are those of the two-row channel with `en[7:0]`,
`sel[7:0]`, `mix_r[4:0]`, `ratio_r[6:0]` and `electrode[7:0]`. Every row runs at once, each at its
slot code with `MIX_NOM`, and one record of the TIA output holds all eight tones. The rows' ranges
overlap, so each row's count (the self-test counter's figure, one row at a time on `tap`) tells
the analysis which tone is whose.

The TIA is judged with no source on and with all eight on, with the bleed, at every corner
(`column8_tia` bench). A stopped ring holds its column source steered to vdd, so the column
carries only the running rows.

### Slot plan

The codes come from each row's measured range (`make slot-ranges`: one row, the pixel extracted,
nine codes from 16 to 127 at 0, 25 and 50 fF, three corners) and the analysis's own rule
(`make slot-plan`, `runs/slot_plan.txt`). At the bare 25 fF baseline every tone clears every other
row's counted band (its count within 1%) and every lower row's harmonic by 2/T (2.35 MHz in the
0.85 us record) plus half a code step on each side, at every corner: by 6.27, 4.90 and 6.82 MHz at
tt, ss_cold and ff_hot. The eight slots lie within one octave at 25 fF, so no row's harmonic
reaches another row's tone at the baseline. The slots from low to high go to rows 0, 2, 4, 6, 1,
3, 5 and 7, so rows that are neighbours on the column are never neighbours in frequency.

| Corner | Row | Code | Range (MHz, 50 to 0 fF) | Ratio | 2nd | 3rd | 4th |
| tt | 0 | 51 | 95.5 to 128.6 | 1.347 | 190.9 to 257.2 | 286.4 to 385.8 | 381.8 to 514.4 |
| tt | 2 | 59 | 106.6 to 143.2 | 1.343 | 213.3 to 286.3 | 319.9 to 429.5 | 426.6 to 572.7 |
| tt | 4 | 68 | 118.5 to 158.4 | 1.336 | 237.1 to 316.8 | 355.6 to 475.2 | 474.2 to 633.6 |
| tt | 6 | 78 | 131.3 to 174.6 | 1.330 | 262.5 to 349.1 | 393.8 to 523.7 | 525.0 to 698.3 |
| tt | 1 | 89 | 144.2 to 190.5 | 1.321 | 288.5 to 380.9 | 432.7 to 571.4 | 576.9 to 761.9 |
| tt | 3 | 100 | 156.8 to 205.7 | 1.312 | 313.5 to 411.4 | 470.3 to 617.1 | 627.0 to 822.8 |
| tt | 5 | 113 | 170.2 to 221.2 | 1.299 | 340.5 to 442.4 | 510.7 to 663.6 | 680.9 to 884.8 |
| tt | 7 | 127 | 184.2 to 237.1 | 1.287 | 368.4 to 474.2 | 552.6 to 711.3 | 736.8 to 948.4 |
| ss_cold | 0 | 51 | 76.3 to 104.9 | 1.376 | 152.6 to 209.9 | 228.9 to 314.8 | 305.2 to 419.8 |
| ss_cold | 2 | 59 | 85.6 to 117.3 | 1.371 | 171.2 to 234.7 | 256.8 to 352.0 | 342.4 to 469.3 |
| ss_cold | 4 | 68 | 95.4 to 130.1 | 1.364 | 190.8 to 260.2 | 286.2 to 390.3 | 381.6 to 520.4 |
| ss_cold | 6 | 78 | 105.9 to 143.7 | 1.356 | 211.8 to 287.3 | 317.8 to 431.0 | 423.7 to 574.7 |
| ss_cold | 1 | 89 | 116.4 to 156.8 | 1.347 | 232.8 to 313.5 | 349.2 to 470.3 | 465.6 to 627.0 |
| ss_cold | 3 | 100 | 126.5 to 169.3 | 1.338 | 253.0 to 338.6 | 379.5 to 507.9 | 506.0 to 677.2 |
| ss_cold | 5 | 113 | 137.1 to 181.7 | 1.325 | 274.2 to 363.3 | 411.3 to 545.0 | 548.4 to 726.7 |
| ss_cold | 7 | 127 | 148.1 to 194.3 | 1.312 | 296.2 to 388.7 | 444.3 to 583.0 | 592.4 to 777.3 |
| ff_hot | 0 | 51 | 116.6 to 153.0 | 1.312 | 233.2 to 305.9 | 349.7 to 458.9 | 466.3 to 611.9 |
| ff_hot | 2 | 59 | 129.3 to 169.1 | 1.308 | 258.6 to 338.3 | 388.0 to 507.4 | 517.3 to 676.5 |
| ff_hot | 4 | 68 | 142.8 to 185.8 | 1.301 | 285.5 to 371.6 | 428.3 to 557.4 | 571.0 to 743.2 |
| ff_hot | 6 | 78 | 157.0 to 203.4 | 1.295 | 314.1 to 406.7 | 471.1 to 610.1 | 628.1 to 813.5 |
| ff_hot | 1 | 89 | 171.4 to 220.3 | 1.285 | 342.9 to 440.7 | 514.3 to 661.0 | 685.8 to 881.4 |
| ff_hot | 3 | 100 | 185.3 to 236.5 | 1.277 | 370.6 to 473.0 | 555.8 to 709.5 | 741.1 to 946.0 |
| ff_hot | 5 | 113 | 199.9 to 252.6 | 1.264 | 399.8 to 505.1 | 599.6 to 757.7 | 799.5 to 1010.3 |
| ff_hot | 7 | 127 | 214.9 to 268.9 | 1.251 | 429.8 to 537.9 | 644.7 to 806.8 | 859.6 to 1075.7 |
| Lower row | Harmonic | Other row | tt | ss_cold | ff_hot |

Ranges in MHz from 50 fF to 0 fF, with the second to fourth harmonics of each range.

### Dead zones

Over 0 to 50 fF the ranges overlap, and the analysis stops where two tones meet. A lower row's
second harmonic reaches the top rows' ranges only when that row sits high in C_sen and the other
low. The table gives, for each such pair, the lower row's C_sen and the other row's C_sen (fF)
between which the harmonic comes within 2/T of the other row's tone; the stop itself lies on a
narrow band inside those ranges, where the two frequencies meet.

| Lower row | Harmonic | Other row | tt | ss_cold | ff_hot |
| 0 | 2 | 1 | 48.0 to 50.0 / 0.0 to 1.2 | 42.2 to 50.0 / 0.0 to 5.5 | none |
| 0 | 2 | 3 | 33.0 to 50.0 / 0.0 to 12.8 | 29.0 to 50.0 / 0.0 to 17.2 | 44.5 to 50.0 / 0.0 to 3.5 |
| 0 | 2 | 5 | 20.5 to 50.0 / 0.0 to 26.2 | 18.0 to 50.0 / 0.0 to 30.2 | 30.5 to 50.0 / 0.0 to 14.8 |
| 0 | 2 | 7 | 10.0 to 50.0 / 0.0 to 43.2 | 8.5 to 50.0 / 0.0 to 46.2 | 19.0 to 50.0 / 0.0 to 28.8 |
| 2 | 2 | 3 | none | 49.5 to 50.0 / 0.0 to 0.2 | none |
| 2 | 2 | 5 | 40.2 to 50.0 / 0.0 to 6.8 | 36.5 to 50.0 / 0.0 to 10.2 | none |
| 2 | 2 | 7 | 27.2 to 50.0 / 0.0 to 18.8 | 25.2 to 50.0 / 0.0 to 22.0 | 39.0 to 50.0 / 0.0 to 7.5 |
| 4 | 2 | 7 | 48.0 to 50.0 / 0.0 to 1.2 | 44.0 to 50.0 / 0.0 to 4.2 | none |

Two rows whose ranges overlap stop the analysis where their tones come within their counted
bands plus 2/T of each other, which any two rows up to three slots apart can do (each pair's
ranges are in `runs/slot_plan.txt`). With every row's C_sen drawn evenly over 0 to 50 fF, 89.8,
92.5 and 89.4% of patterns hold at least one such meeting at tt, ss_cold and ff_hot, mostly of
fundamentals. Counts closer than 1% and a longer record narrow the zones (counts within 0.2% and a
4 us record still stop 39% of such patterns, from the same tool), so a stopped record is repeated
at other codes, with fewer rows enabled, or longer. A biosensor's cells change C_sen by a few fF
from a known baseline, and the 25 fF baseline clears at every corner.

### Record

At tt, all eight rows at their codes with electrodes at 0, 40, 5, 15, 50, 10, 10 and 10 fF (rows 0
to 7; a pattern from `tools/slot_plan.py --pattern` that clears the rule at every corner), a
0.85 us record after 0.15 us of settling:

| Row | Code | C_sen (fF) | Ring (MHz) | Tone (MHz) | Tone (mV) | Tone against ring (ppm) |
|---|---|---|---|---|---|---|
| 0 | 51 | 0 | 128.673 | 128.675 | 25.40 | 13 |
| 1 | 89 | 40 | 150.450 | 150.464 | 22.98 | 95 |
| 2 | 59 | 5 | 137.710 | 137.704 | 25.07 | 45 |
| 3 | 100 | 15 | 185.413 | 185.411 | 25.80 | 8 |
| 4 | 68 | 50 | 118.449 | 118.434 | 20.95 | 126 |
| 5 | 113 | 10 | 206.289 | 206.328 | 26.84 | 186 |
| 6 | 78 | 10 | 162.043 | 162.009 | 25.47 | 212 |
| 7 | 127 | 10 | 220.846 | 220.851 | 27.17 | 21 |

All eight rows were found, the smallest tone was 20.95 mV and the largest difference between a
tone and its ring's mean frequency over the record was 212 ppm, against 400 ppm, which is 0.1 fF at
the specification's least slope (400 kHz/fF at 100 MHz). The difference comes from the rings
themselves rather than from the analysis: they pull each other through the shared supply, bias
and column, and each ring's frequency moves by 85 to 780 ppm between quarters of a 1 us record,
which a windowed fit and a plain count weigh differently. The column took 3.20 mW with every row
running. Figures from `signoff sim signoff/column8.toml column8 --corner tt`, pixel extracted,
other blocks schematic.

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
- In the eight-row column every row runs at once, and two rows' tones can meet over 0 to 50 fF
  (see 'Dead zones'). The crosstalk between rows that run side by side is the specification's
  crosstalk row.
- Each row's slots hold other rows' harmonics at some corners and capacitances, and a record
  whose harmonic lands within 2/T of another row's tone is refused, not answered. Repeat it at
  other codes or with a longer record.
