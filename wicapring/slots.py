"""The eight-row column's slot plan: each row's ratio code, the record's length and the record bench's electrodes.

tools/slot_plan.py judges this plan against the analysis's rule on each row's measured range
(runs/slot_ranges.txt) and writes runs/slot_plan.txt."""

from wicapring.analysis import COUNTED_ERROR, SEPARATION_BINS  # noqa: F401

# Eight slots within one octave at 25 fF at every corner, so that no row's harmonic reaches
# another row's tone at the baseline. The slots from low to high go to rows 0, 2, 4, 6, 1, 3, 5, 7,
# so column neighbours are never frequency neighbours.
ROW_CODES = (51, 89, 59, 100, 68, 113, 78, 127)
RECORD_US = 0.85
# the record bench's electrodes, from 0 to 50 fF, the best of tools/slot_plan.py --pattern
PATTERN_FF = (0.0, 40.0, 5.0, 15.0, 50.0, 10.0, 10.0, 10.0)
