# ==============================================================================
# test_floating_nets.py : tests of the floating net check
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "floating_nets"
sys.path.insert(0, str(ROOT / "tools"))
import check_floating_nets  # noqa: E402


def floating(case):
    subcircuits = check_floating_nets.read_netlist(CASES / case)
    return {net: {element for element, _, _ in terminals}
            for subcircuit in subcircuits for net, terminals in check_floating_nets.floating_nets(subcircuit)}


# ------------------------------------------------------------------------------
# Nets found and passed
# ------------------------------------------------------------------------------
def test_dummy_row_of_the_pair_floats(capsys):
    assert floating("dummy_row.spice") == {"pair_0/pair-1.G": {"X42", "C22", "C25", "C37", "C290"}}
    assert check_floating_nets.main([str(CASES / "dummy_row.spice")]) == 1
    assert "net pair_0/pair-1.G has no DC path: X42 (shorted dummy), 4 capacitor terminals" in capsys.readouterr().err


def test_clean_netlist_passes():
    assert floating("clean.spice") == {}
    assert check_floating_nets.main([str(CASES / "clean.spice")]) == 0


def test_net_on_gates_and_capacitors_alone_floats():
    assert floating("gate_only.spice") == {"bias_open": {"X7", "C4", "C5"}}


def test_continuation_lines_are_joined():
    assert floating("continuation.spice") == {"pair_0/pair-1.G": {"X42", "C2"}}


def test_ports_drains_and_resistors_hold_a_net(tmp_path):
    netlist = tmp_path / "held.spice"
    netlist.write_text(".subckt core a VSS\n"
                       "X1 VSS a VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "X2 b a VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "X3 c c c VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "X4 c VSS rppd w=0.5u l=2u\n"
                       "X5 d d d VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "C1 d b 1f\n"
                       ".ends\n")
    assert check_floating_nets.floating_nets(check_floating_nets.read_netlist(netlist)[0]) == [
        ("d", [("X5", "shorted dummy", False)] * 3 + [("C1", "capacitor", False)])]


# ------------------------------------------------------------------------------
# Netlists that cannot be read
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["garbled.spice", "empty.spice", "missing.spice"])
def test_unreadable_netlist_fails(case, capsys):
    assert check_floating_nets.main([str(CASES / case)]) == 2
    assert capsys.readouterr().err.startswith("check_floating_nets: ")


@pytest.mark.parametrize("text", [
    "X1 a b c d sg13_lv_nmos w=1u\n",
    ".subckt core a\nX1 a a cap_cmim\n",
    ".subckt core a\n.ends\n",
    ".subckt core a\nV1 a 0 1.2\n.ends\n",
    ".subckt core a\nX1 a b c sg13_lv_nmos w=1u\n.ends\n",
    ".subckt core a\nX1 a b some_cell\n.ends\n",
    "+ a b\n",
])
def test_malformed_cards_fail(tmp_path, text):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    assert check_floating_nets.main([str(netlist)]) == 2
