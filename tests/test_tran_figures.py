# ==============================================================================
# test_tran_figures.py : tests of the tran bench figures
# ==============================================================================
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tran_figures  # noqa: E402
from whole_steps import BenchError  # noqa: E402

EN_S     = 2.2e-9
CHANGES  = (109e-9, 211e-9)
FALLS    = (80e-9, 185e-9, 287e-9)
END_S    = 316e-9
CAL_HZ   = (2.62e9, 2.333e9, 2.131e9)
USE_HZ   = (2.6201e9, 2.3329e9, 2.13105e9)
STEPS_S  = (3e-12, 6e-12)
SETTLES  = (64e-9, 60e-9, 12e-9)


def synthetic(swings=(0.45, 0.47, 0.48), currents=(8.6e-3, 8.65e-3, 8.62e-3), rooms=(0.28, 0.07, 0.06)):
    """A tran record whose tank runs at known frequencies in each state and code.

    The phase advances by 2 atan(w h / 2) each step, as trapezoidal
    integration of an LC tank does, so the corrected frequency is the set one.
    """
    steps = np.random.default_rng(5).uniform(*STEPS_S, int(END_S / 4.4e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= END_S]
    segment = np.searchsorted(CHANGES, time, side="right")
    calibrating = time < np.array(FALLS)[segment]
    frequency = np.where(calibrating, np.array(CAL_HZ)[segment], np.array(USE_HZ)[segment])
    advance = 2 * np.arctan(math.pi * frequency[:-1] * np.diff(time))
    phase = np.concatenate(([0.0], np.cumsum(advance)))

    # DIV_EN rises with EN and again with each code change
    divider = (calibrating & (time >= EN_S)).astype(float)
    return {
        "time": time,
        "diff": 0.9 * np.sin(phase),
        "prescaler": np.array(swings)[segment] * np.sin(phase),
        "supply_current": np.array(currents)[segment] + 1e-3 * np.sin(2 * phase),
        "core_room": rooms[0] + 0.05 * (1 + np.sin(2 * phase)),
        "buffer_room": rooms[1] + 0.05 * (1 + np.sin(2 * phase)),
        "converter_room": rooms[2] + 0.05 * (1 + np.sin(2 * phase)),
        "enable": np.clip((time - EN_S) / 100e-12 + 0.5, 0, 1),
        "divider": divider,
        "code": np.array([0, 64, 127])[segment].astype(float),
    }


def printed(table, settles=SETTLES):
    return {name: value for name, value, digits in tran_figures.figures(table, *settles)}


# ------------------------------------------------------------------------------
# Figures from a record with known answers
# ------------------------------------------------------------------------------
def test_frequencies_swing_current_and_headroom():
    figures = printed(synthetic())
    for code, cal, use in zip((0, 64, 127), CAL_HZ, USE_HZ):
        assert figures[f"fcal_code{code}_ghz"] == pytest.approx(cal / 1e9, rel=1e-6)
        assert figures[f"f_code{code}_ghz"] == pytest.approx(use / 1e9, rel=1e-6)
        assert figures[f"shift_code{code}_mhz"] == pytest.approx(abs(use - cal) / 1e6, abs=2e-3)
    assert figures["swing_code0_mv"] == pytest.approx(450, abs=0.5)
    assert figures["idd_code64_ma"] == pytest.approx(8.65, abs=0.05)
    assert figures["headroom_core_mv"] == pytest.approx(280, abs=0.5)
    assert figures["tail_headroom_mv"] == pytest.approx(60, abs=0.5)
    assert figures["window_code0_ns"] == pytest.approx(64, abs=0.5)
    assert 0.05 < figures["integrator_correction_pct"] < 0.12


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_of_the_codes_in_any_order(order):
    swings = np.array([0.45, 0.47, 0.48])[list(order)]
    currents = np.array([8.6e-3, 8.65e-3, 8.62e-3])[list(order)]
    figures = printed(synthetic(swings=tuple(swings), currents=tuple(currents)))
    assert figures["swing_min_mv"] == pytest.approx(1e3 * swings.min(), abs=0.5)
    assert figures["idd_ma"] == pytest.approx(1e3 * currents.max(), abs=0.05)
    shifts = [abs(use - cal) / 1e6 for cal, use in zip(CAL_HZ, USE_HZ)]
    assert figures["div_en_shift_mhz"] == pytest.approx(max(shifts), abs=2e-3)


@pytest.mark.parametrize("rooms, lowest", [((0.28, 0.07, 0.06), 60), ((0.05, 0.07, 0.06), 50),
                                           ((0.28, 0.04, 0.06), 40)])
def test_headroom_is_the_lowest_device(rooms, lowest):
    assert printed(synthetic(rooms=rooms))["tail_headroom_mv"] == pytest.approx(lowest, abs=0.5)


# ------------------------------------------------------------------------------
# Records that cannot be judged
# ------------------------------------------------------------------------------
def test_window_past_the_divider_fall_fails():
    with pytest.raises(BenchError, match="calibration window"):
        printed(synthetic(), (75e-9, 60e-9, 12e-9))


def test_use_window_past_the_code_change_fails():
    with pytest.raises(BenchError, match="use window"):
        printed(synthetic(), (64e-9, 60e-9, 24e-9))


def test_codes_out_of_order_fail():
    table = synthetic()
    table["code"] = np.where(table["code"] == 64, 16, table["code"])
    with pytest.raises(BenchError):
        printed(table)


def test_second_enable_edge_fails():
    table = synthetic()
    table["enable"][(table["time"] > 150e-9) & (table["time"] < 151e-9)] = 0
    with pytest.raises(BenchError):
        printed(table)


def test_main_prints_and_fails_with_one_line(tmp_path, capsys):
    table = synthetic()
    rows = np.column_stack([table[name] for name in tran_figures.COLUMNS])
    np.savetxt(tmp_path / "tran.dat", rows, header=" ".join(tran_figures.COLUMNS), comments="")
    arguments = ["--enable-settle-ns", "64", "--code-settle-ns", "60", "--use-settle-ns", "12"]
    assert tran_figures.main(arguments + ["--table", str(tmp_path / "tran.dat")]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^f_code127_ghz = 2\.1310\d+$", out, re.M)

    (tmp_path / "garbled.dat").write_text(" ".join(tran_figures.COLUMNS) + "\n1 2 x\n")
    for name in ("garbled.dat", "absent.dat"):
        assert tran_figures.main(arguments + ["--table", str(tmp_path / name)]) == 1
        message = capsys.readouterr().err
        assert message.startswith("tran_figures: ") and message.count("\n") == 1
