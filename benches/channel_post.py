#!/usr/bin/env python3
"""Tone of each row at the TIA output, at its ring's own frequency, from the channel run."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.analysis import AnalysisError, find_rows, read_record  # noqa: E402

TOLERANCE = 0.01
RINGS = ("f_ring0_mhz", "f_ring1_mhz")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise AnalysisError("SIGNOFF_DIR is not set: run this script through signoff")
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise AnalysisError(f"{log} does not exist")

    printed = figures(log)
    missing = [name for name in RINGS if name not in printed]
    if missing:
        raise AnalysisError(f"{log} has no {', '.join(missing)}")
    rings = [printed[name] * 1e6 for name in RINGS]

    # the rings' own frequencies tell the rows apart, as the self-test counter would
    record = read_record(folder / "channel_out.txt")
    tones = find_rows(record, counted=rings, counted_error=TOLERANCE)
    amplitudes = [tone.amplitude * 1e3 for tone in tones]
    for row, (tone, amplitude) in enumerate(zip(tones, amplitudes)):
        print(f"f_tone{row}_mhz = {tone.frequency / 1e6:.6f}")
        print(f"tone{row}_mv = {amplitude:.6g}")
    print(f"tone_min_mv = {min(amplitudes):.6g}")


if __name__ == "__main__":
    try:
        main()
    except AnalysisError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        sys.exit(1)
