import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from datasheet import BEGIN, END, DatasheetError, table  # noqa: E402

LIMITS = '''
[[spec]]
name = "gain"
figure = "tia.zt_ohm"
min = 2000
unit = "Ohm"
about = "transimpedance"

[[spec]]
name = "shift"
figure = "crosstalk.shift_khz"
max = 100
unit = "kHz"
about = "shift |df|"
out_of_reach = ["three attempts"]
'''


def write_run(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return folder


@pytest.fixture
def configuration(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_least_typical_greatest_and_status(configuration, tmp_path):
    run = write_run(tmp_path / "run", ["gain,ff_hot,2446,Ohm,schematic", "gain,tt,2724,Ohm,schematic",
                                       "gain,ss_cold,3003,Ohm,schematic", "shift,ss_cold,925.7,kHz,extracted",
                                       "shift,tt,518.5,kHz,extracted", "shift,ff_hot,364,kHz,extracted"])
    lines = table([configuration], [run])
    gain = next(line for line in lines if line.startswith("| gain "))
    shift = next(line for line in lines if line.startswith("| shift "))
    cells = [cell.strip() for cell in gain.split(" | ")]
    assert cells[3:7] == ["2446", "2724", "3003", "tt, ss_cold, ff_hot"]
    assert gain.endswith("| schematic | met |")
    assert "| 364 | 518.5 | 925.7 |" in shift
    assert shift.endswith("missed, out of reach |")
    # a pipe in the function's text would split the markdown row
    assert "shift \\|df\\|" in shift


def test_one_corner_below_a_minimum_is_missed(configuration, tmp_path):
    run = write_run(tmp_path / "run", ["gain,tt,2724,Ohm,schematic", "gain,ss_cold,1999,Ohm,schematic",
                                       "shift,tt,50,kHz,extracted"])
    lines = table([configuration], [run])
    assert next(line for line in lines if line.startswith("| gain ")).endswith("| missed |")
    assert next(line for line in lines if line.startswith("| shift ")).endswith("| met |")


def test_missing_values_fail(configuration, tmp_path):
    with pytest.raises(DatasheetError, match="does not exist"):
        table([configuration], [tmp_path / "nothing"])


def test_a_row_without_a_value_fails(configuration, tmp_path):
    run = write_run(tmp_path / "run", ["gain,tt,2724,Ohm,schematic"])
    with pytest.raises(DatasheetError, match="no value of row shift"):
        table([configuration], [run])


def test_garbled_value_fails(configuration, tmp_path):
    run = write_run(tmp_path / "run", ["gain,tt,n/a,Ohm,schematic", "shift,tt,50,kHz,extracted"])
    with pytest.raises(DatasheetError, match="not a number"):
        table([configuration], [run])


def test_netlist_names_the_extracted_pixel(configuration, tmp_path):
    run = write_run(tmp_path / "run", ["gain,tt,2724,Ohm,schematic", "shift,tt,50,kHz,schematic"])
    (run / "spec" / "tia" / "tt").mkdir(parents=True)
    (run / "spec" / "tia" / "tt" / "cells.spice").write_text(".subckt tia in out\nR1 in out 3k\n.ends\n")
    (run / "spec" / "crosstalk" / "tt").mkdir(parents=True)
    (run / "spec" / "crosstalk" / "tt" / "cells.spice").write_text(
        ".subckt ring a b\nX1 a b c d sg13_lv_nmos\n.ends\n.subckt pixel a b\nX0 a b ring\nC0 a b 1f\n.ends\n")
    lines = table([configuration], [run])
    assert next(line for line in lines if line.startswith("| gain ")).endswith("| schematic | met |")
    assert next(line for line in lines if line.startswith("| shift ")).endswith(
        "| extracted pixel, other blocks schematic | met |")


def test_compact_form_keeps_the_figures_of_the_full_one(configuration, tmp_path):
    run = write_run(tmp_path / "run", ["gain,ff_hot,2446,Ohm,schematic", "gain,tt,2724,Ohm,schematic",
                                       "gain,ss_cold,3003,Ohm,schematic", "shift,tt,518.5,kHz,extracted"])
    full = table([configuration], [run])
    compact = table([configuration], [run], "compact")
    assert compact[0] == "| Row | Limit | Least | Typical (tt) | Greatest | Status |"
    assert compact[1] == "|---|---|---|---|---|---|"
    assert compact[2] == "| gain | >= 2000 Ohm | 2446 | 2724 | 3003 | met |"
    for full_line, compact_line in zip(full[2:], compact[2:]):
        cells = [cell.strip() for cell in full_line.strip("|").split(" | ")]
        assert compact_line == "| " + " | ".join(cells[index] for index in (0, 2, 3, 4, 5, 8)) + " |"


def test_form_option_writes_between_the_markers(configuration, tmp_path):
    run = write_run(tmp_path / "run", ["gain,tt,2724,Ohm,schematic", "shift,tt,50,kHz,extracted"])
    sheet = tmp_path / "README.md"
    sheet.write_text(f"# Title\n\n{BEGIN}\nold rows\n{END}\n\nAfter.\n")
    subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--run", "a test run",
                    "--datasheet", str(sheet), "--form", "compact", f"{configuration}={run}"], check=True)
    text = sheet.read_text()
    assert "old rows" not in text
    assert "| Row | Limit | Least | Typical (tt) | Greatest | Status |" in text
    assert "| gain | >= 2000 Ohm | 2724 | 2724 | 2724 | met |" in text
    assert text.startswith("# Title\n") and text.endswith("\n\nAfter.\n")
