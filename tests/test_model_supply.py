# ==============================================================================
# test_model_supply.py : corner supply reaches the model bench's decks
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

DECK = """supply test deck
.param vdd=1.2
.csparam supply={vdd}
vsup sup 0 {vdd}
rsup sup 0 1k
.control
op
let supply_v = supply
print supply_v
.endc
.end
"""


def write_case(folder, corner_vdd):
    deck = folder / "deck.sp"
    deck.write_text(DECK)
    header = folder / "header.spice"
    header.write_text(f"* corner\n.temp 27\n.param vdd={corner_vdd}\n")
    return deck, header


def run_text(folder, text):
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


# ------------------------------------------------------------------------------
# Deck order, through ngspice
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner_vdd", [1.08, 1.32])
def test_corner_supply_wins_over_the_deck_default(tmp_path, corner_vdd):
    deck, header = write_case(tmp_path, corner_vdd)
    text = model.compose_deck(deck, [header], model.corner_params(header))
    assert model.read_supply(run_text(tmp_path, text), "deck.sp", corner_vdd) == pytest.approx(corner_vdd)


def test_header_first_alone_leaves_the_deck_default(tmp_path):
    # the order that ran slow and fast at 1.2 V must be refused
    deck, header = write_case(tmp_path, 1.08)
    text = model.compose_deck(deck, [header], [])
    with pytest.raises(model.BenchError, match="1.2000 V"):
        model.read_supply(run_text(tmp_path, text), "deck.sp", 1.08)


def test_compose_puts_the_corner_params_last(tmp_path):
    deck, header = write_case(tmp_path, 1.08)
    lines = model.compose_deck(deck, [header], model.corner_params(header)).splitlines()
    assert lines[0] == "supply test deck"
    assert lines[-1] == ".end"
    assert lines.index(".param vdd=1.2") < lines.index(".param vdd=1.08")
    assert lines.count(".end") == 1


# ------------------------------------------------------------------------------
# Printed supply
# ------------------------------------------------------------------------------
def test_supply_read_within_half_a_millivolt():
    assert model.read_supply("x\nsupply_v = 1.080000e+00\n", "d", 1.08) == pytest.approx(1.08)
    assert model.read_supply("supply_v = 1.3202\n", "d", 1.32) == pytest.approx(1.3202)


@pytest.mark.parametrize("printed,corner", [("1.2", 1.08), ("1.08", 1.2), ("1.3210", 1.32)])
def test_supply_mismatch_fails(printed, corner):
    with pytest.raises(model.BenchError, match="corner's supply"):
        model.read_supply(f"supply_v = {printed}\n", "d", corner)


@pytest.mark.parametrize("text", ["", "supply = 1.08\n", "supply_v = 1.08\nsupply_v = 1.08\n",
                                  "supply_v = 1.08V\n", "supply_v = \n"])
def test_missing_or_garbled_supply_fails(text):
    with pytest.raises(model.BenchError):
        model.read_supply(text, "d", 1.08)
