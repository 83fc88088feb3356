# ==============================================================================
# test_crossings_table.py : tests of the crossings table writer
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings_table  # noqa: E402

CONFIG = """
[library]
cells = ["core", "buffer"]

[[cell]]
name = "core"
layout = "build/core.gds"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.08
temp = 85
cap = "wcs"

[[spec]]
name = "swing"
min = 300
unit = "mV"

[[spec]]
name = "step_max"
max = 7.0
unit = "MHz"

[[spec]]
name = "phase_noise"
max = -110
stretch = true
"""


def write_case(folder, lines):
    (folder / "crossings.toml").write_text(CONFIG)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return ["--config", str(folder / "crossings.toml"), "--values", str(folder / "values.csv"),
            "--out", str(folder / "crossings.rst"), "--source", "a test run"]


def cells(text, row):
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 3]]


@pytest.mark.parametrize("order", [("312", "288"), ("288", "312")])
def test_worst_of_a_min_row_is_the_smallest(tmp_path, order):
    arguments = write_case(tmp_path, [f"swing,hot,{value},mV,schematic" for value in order])
    assert crossings_table.main(arguments) == 0
    assert cells((tmp_path / "crossings.rst").read_text(), "swing") == ["at least 300 mV", "288 MISSED"]


@pytest.mark.parametrize("order", [("6.9", "6.2"), ("6.2", "6.9")])
def test_worst_of_a_max_row_is_the_largest(tmp_path, order):
    arguments = write_case(tmp_path, [f"step_max,hot sample {index},{value},MHz,extracted" for index, value in enumerate(order)])
    assert crossings_table.main(arguments) == 0
    text = (tmp_path / "crossings.rst").read_text()
    assert cells(text, "step_max") == ["at most 7 MHz", "6.9"]
    assert "names the netlist of every run extracted" in text and "a test run" in text
    assert "core is simulated from its extracted layout and buffer from schematics" in text


def test_unmeasured_and_stretch_rows_are_left_out(tmp_path):
    arguments = write_case(tmp_path, ["swing,hot,350,mV,schematic", "phase_noise,hot,-120,dBc/Hz,schematic"])
    assert crossings_table.main(arguments) == 0
    text = (tmp_path / "crossings.rst").read_text()
    assert "step_max" not in text and "phase_noise" not in text


def test_garbled_missing_and_empty_values_fail(tmp_path):
    arguments = write_case(tmp_path, ["swing,hot,lots,mV,schematic"])
    assert crossings_table.main(arguments) == 1
    arguments = write_case(tmp_path, [])
    assert crossings_table.main(arguments) == 1
    (tmp_path / "values.csv").unlink()
    assert crossings_table.main(arguments) == 1
    (tmp_path / "values.csv").write_text("row;where;value\n")
    assert crossings_table.main(arguments) == 1
