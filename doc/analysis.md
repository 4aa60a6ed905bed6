# Analysis

`wicapring/analysis.py` reads the TIA output that the channel deck writes with `wrdata`, finds
each row's tone and turns its frequency into C_sen through the pixel model. The spectrum uses a
4-term Blackman-Harris window. We look for rows from the lowest band up, and a row's tone starts as
the strongest peak in its band. Among rows whose bands no unfound row's harmonic can reach, the
strongest goes first, so that a strong tone is in the fit before its weaker neighbour is looked
for. Each tone is then refined in one windowed least-squares fit together with every other part
of the record that is known: each found row's fundamental and its harmonics at exact multiples of
it, up to 4/T above the highest band, and DC. Once every row is found, each tone is fitted again
with all the others held, until none moves by more than 1e-5 of a bin. Harmonics matter because
the ring's output is far from 50% duty, so a row's second harmonic is nearly as strong as its
fundamental, and over 0 to 50 fF and the corners every row's range holds other rows' harmonics.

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

The joint fit tells parts of a record apart well inside the window's main lobe (4 bins), so the
separation rule is 2/T, two bins (1 MHz in 2 us, `SEPARATION_BINS`). Two sines 2/T apart correlate
by 0.20 under the window, and each is read nearly as if alone. Closer, the correlation climbs
(0.41 at 1.5/T, 0.68 at 1/T), and a neighbour's jitter and drift leak into the tone. So:

- Neighbouring bands, DC and the Nyquist frequency must be 2/T apart. A slot plan whose closest
  bands are g apart needs a record of 2/g or longer, and a shorter one stops with "too short"
  and the length that is needed.
- A lower row's harmonic within 2/T of a row's tone stops the analysis, because the two can't be
  told apart. Between 2/T and 4/T it is fitted together with the tone. For example, at
  ss_hot_low with row 0 at 37 fF and row 1 at 12 fF (finding R36) the rings run at 48.25 and
  94.87 MHz, row 0's second harmonic lies 1.62 MHz (3.2/T) from row 1's tone, and the 2 us record
  is read with each tone within 6.3 kHz of its ring (`make channel-r36`, `runs/channel_r36.txt`).
  No slot plan avoids a stop over the whole range, so a stopped record is repeated at other codes
  or made longer.
- Rows whose slots overlap can cross, and their tones would then go to the wrong rows. The
  analysis stops there unless each row's counted frequency is given (the self-test counter's
  figure, or the frequency found in a record with every other row disabled). With counts, each
  row's band is its count within `counted_error`, counted bands must clear each other by 2/T, and
  a count outside the row's own slot is an error.

A model table runs from 0 to 50 fF at the row's codes and corner, with C_sen strictly rising,
f strictly falling, at least three points, and every value finite. We interpolate C_sen as a
monotone cubic (Fritsch-Carlson) in the period 1/f, which is exact for f = k / (C0 + C) and
follows the electrode's series-resistance bend without overshoot (within 0.005 fF on an 11-point
table in the tests). A frequency outside the table is an error. A user measures cells as a change
against a bare baseline, and `change` gives that figure. Only the part of the model's error that
moves between the two states enters it, while `capacitance` carries the model's whole error.

The tests (`tests/test_analysis.py`, with signals and tables from `tests/cases/make_cases.py`)
cover rows in both orders with unequal amplitudes, a harmonic at 1.5/T (a stop), 2.5/T and 4/T
from a tone (read within 1 kHz and 2%, the tone weaker and stronger than the harmonic), the
threshold at 2/T less and more 0.1/T, a weak tone beside a harmonic in noise, neighbouring tones
2.5/T apart, counted bands closer than 2/T, crossed rows with and without counts, the inversion
on ideal and bent tables, and recovery of a 2.5 fF and a -1.0 fF change within 0.1 fF on a
synthetic record. The channel's post script takes each ring's measured frequency as its count and
prints the fundamental of each row at the output (`tone0_mv`, `tone1_mv`, `tone_min_mv`) with its
frequency (`f_tone0_mhz`, `f_tone1_mhz`).

## Slot plan of the two-row channel

The channel's rows run at codes 25 (row 0) and 50 (row 1) with `MIX_NOM`, so each row's tone
moves over a range as C_sen goes from 50 to 0 fF. The model bench prints these ranges at each
corner, and the table gives them with where each row's second to fifth harmonics fall
(k times the range), in MHz. 

| Corner | Row | Code | Fundamental | 2nd | 3rd | 4th | 5th |
|---|---|---|---|---|---|---|---|
| tt | 0 | 25 | 54.8 to 74.7 | 109.7 to 149.4 | 164.5 to 224.1 | 219.4 to 298.8 | 274.2 to 373.5 |
| tt | 1 | 50 | 93.8 to 126.6 | 187.7 to 253.1 | 281.5 to 379.7 | 375.4 to 506.3 | 469.2 to 632.9 |
| ss_cold | 0 | 25 | 43.1 to 60.0 | 86.1 to 120.0 | 129.2 to 180.0 | 172.3 to 240.0 | 215.4 to 300.1 |
| ss_cold | 1 | 50 | 75.1 to 103.4 | 150.3 to 206.8 | 225.4 to 310.2 | 300.5 to 413.6 | 375.6 to 517.0 |
| ff_hot | 0 | 25 | 69.1 to 91.5 | 138.1 to 182.9 | 207.2 to 274.4 | 276.2 to 365.9 | 345.3 to 457.3 |
| ff_hot | 1 | 50 | 114.3 to 150.2 | 228.7 to 300.3 | 343.0 to 450.5 | 457.4 to 600.7 | 571.7 to 750.8 |

The figures are the model bench's in the whole run of the [Results](../README.md#results) (`slot_code25_c0_mhz` and the
like). Row 0's second harmonic overlaps row 1's range at every corner, so the analysis removes each lower row's harmonic series
and fits it with the next row's tone, and stops only when one lies within 2/T of a tone. The two rows'
fundamental ranges stay apart at every corner (19.1, 15.1 and 22.9 MHz between them), so their
slots tell them apart.

## Slot plan of the eight-row column

The eight-row column's plan (`wicapring/slots.py`) is built from each row's measured range and this
rule: at the bare 25 fF baseline every tone clears every other row's counted band and every lower
row's harmonic by 2/T plus half a code step on each side, at every corner. `tools/slot_plan.py`
judges a plan against `runs/slot_ranges.txt`, searches for codes (`--search`, which raises the
least clearance by bisection over a depth-first search of code sets) and for a record's electrode
pattern (`--pattern`), and tables the dead zones. The datasheet ('Eight-row column') gives the
plan, and `tests/test_slot_plan.py` holds the tool to ideal rows and the committed plan to the rule.
