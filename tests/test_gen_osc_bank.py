# ==============================================================================
# test_gen_osc_bank.py : checks of the generated bank netlist
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gen_osc_bank  # noqa: E402


def unit_lines(text):
    return [line.split() for line in text.splitlines() if " bank_unit " in line]


def layout_plate_lengths():
    script = (ROOT / "layout" / "osc_core.tcl").read_text()
    match = re.search(r"^set unit_cap_l\s+\{([^}]*)\}", script, re.MULTILINE)
    assert match, "layout/osc_core.tcl sets no unit_cap_l list"
    return [float(value) for value in match.group(1).split()]


def test_binary_weights():
    units = unit_lines(gen_osc_bank.bank_netlist())
    counts = [sum(1 for unit in units if unit[5] == f"CODE{bit}") for bit in range(7)]
    assert counts == [1, 2, 4, 8, 16, 32, 64]


def test_separate_instances_without_m():
    text = gen_osc_bank.bank_netlist()
    names = [unit[0] for unit in unit_lines(text)]
    assert len(names) == 127 == len(set(names))
    units = [line for line in text.splitlines() if " bank_unit" in line]
    assert not any(re.search(r"\bm=", line) for line in units)


def test_plate_length_per_bit():
    for unit in unit_lines(gen_osc_bank.bank_netlist()):
        bit = int(unit[5].removeprefix("CODE"))
        assert unit[8:] == [f"cap_l={gen_osc_bank.PLATE_LENGTHS[bit]}e-6"]


def test_plate_lengths_match_layout():
    assert layout_plate_lengths() == gen_osc_bank.PLATE_LENGTHS


def test_drawn_bank_has_no_wire_load():
    text = gen_osc_bank.bank_netlist()
    assert "_wires" not in text and ".include" not in text


def test_units_share_their_bit_nodes():
    units = unit_lines(gen_osc_bank.bank_netlist())
    for unit in units:
        bit = unit[5].removeprefix("CODE")
        assert unit[3:5] == [f"A{bit}", f"B{bit}"]


def test_each_bit_has_bias_scaled_to_its_units():
    text = gen_osc_bank.bank_netlist()
    bias = [line.split() for line in text.splitlines() if line.endswith(" bank_bias") or " bank_bias m=" in line]
    assert [line[-1] for line in bias] == [f"m={2 ** bit}" for bit in range(7)]
    assert [line[1:5] for line in bias] == [[f"A{bit}", f"B{bit}", f"CODE{bit}", "VR"] for bit in range(7)]


def test_one_rail_feeds_every_bias():
    rails = [line.split() for line in gen_osc_bank.bank_netlist().splitlines() if line.endswith(" bank_rail")]
    assert rails == [["xrail", "VR", "VDD", "VSS", "bank_rail"]]


def test_committed_netlist_is_current():
    committed = (ROOT / "spice" / "osc_bank.spice").read_text()
    assert committed == gen_osc_bank.bank_netlist()


def test_output_option_writes_file(tmp_path):
    output = tmp_path / "osc_bank.spice"
    gen_osc_bank.main(["-o", str(output)])
    assert output.read_text() == gen_osc_bank.bank_netlist()


def test_unwritable_output_fails(tmp_path):
    with pytest.raises(OSError):
        gen_osc_bank.main(["-o", str(tmp_path / "missing" / "osc_bank.spice")])
