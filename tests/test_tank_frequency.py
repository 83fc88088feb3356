# ==============================================================================
# test_tank_frequency.py : tests of the corrected tank frequency
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tank_frequency  # noqa: E402
from whole_steps import BenchError, read_table  # noqa: E402

INDUCTANCE  = 2e-9
CAPACITANCE = 1.777e-12
IDEAL_HZ    = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))

DECK = """ideal LC tank for the integrator correction
l1 lop 0 {inductance}
c1 lop 0 {capacitance} ic=0.5
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 100n 0 {step} uic
let diff = v(lop)
wrdata tank.dat diff
.endc
.end
"""


def trapezoidal_record(frequency, steps, amplitude=0.4):
    """A tank sampled as trapezoidal integration advances it, 2 atan(w h / 2) per step."""
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = np.concatenate(([0.0], np.cumsum(2 * np.arctan(math.pi * frequency * steps))))
    return time, amplitude * np.sin(phase)


# ------------------------------------------------------------------------------
# Ideal tank in ngspice
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("step_ps", [6, 1])
def test_ideal_tank_is_corrected(tmp_path, step_ps):
    deck = tmp_path / "tank.sp"
    deck.write_text(DECK.format(inductance=INDUCTANCE, capacitance=CAPACITANCE, step=f"{step_ps}p"))
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    table = read_table(tmp_path / "tank.dat", ("time", "diff"))

    result = tank_frequency.window(table["time"], table["diff"], 5e-9, 250)
    expected = (2 * math.pi * IDEAL_HZ * step_ps * 1e-12) ** 2 / 12
    assert result.read_hz / IDEAL_HZ - 1 == pytest.approx(-expected, rel=0.05)
    assert abs(result.corrected_hz / IDEAL_HZ - 1) < 5e-5


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------
def test_uniform_steps_give_the_exact_factor():
    frequency, step = 2.5e9, 6e-12
    time = np.arange(2000) * step
    read = 2 * math.atan(math.pi * frequency * step) / (2 * math.pi * step)
    assert tank_frequency.trapezoidal_factor(time, time[10], time[1500], read) == pytest.approx(frequency / read, rel=1e-12)


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_uneven_steps_are_corrected(order):
    frequency = 2.4e9
    short, long = np.full(60000, 1e-12), np.full(10000, 6e-12)
    steps = np.concatenate((short, long) if order == "short first" else (long, short))
    time, diff = trapezoidal_record(frequency, steps)
    middle = 60e-9

    # Each half and the change
    for start, periods in ((5e-9, 100), (middle + 5e-9, 100), (middle - 20e-9, 100)):
        result = tank_frequency.window(time, diff, start, periods)
        inside = (time[1:] > result.first) & (time[:-1] < result.last)
        sizes = np.diff(time)[inside]
        predicted = (2 * math.pi * frequency) ** 2 * np.sum(sizes ** 3) / (12 * np.sum(sizes))
        assert result.read_hz / frequency - 1 == pytest.approx(-predicted, rel=0.02)
        assert result.corrected_hz == pytest.approx(frequency, rel=2e-7)


def test_sliding_windows_follow_each_crossing():
    frequency = 2.6e9
    time, diff = trapezoidal_record(frequency, np.random.default_rng(7).uniform(2e-12, 6e-12, 20000))
    first, last, corrected = tank_frequency.sliding(time, diff, 3e-9, 40e-9, 20)
    assert len(first) > 50 and np.all(last <= 40e-9) and first[0] >= 3e-9
    assert np.allclose(np.diff(first), 1 / frequency, rtol=1e-2)
    assert np.allclose(last - first, 20 / frequency, rtol=1e-4)
    assert np.allclose(corrected, frequency, rtol=1e-6)


def test_window_off_the_record_fails():
    time, diff = trapezoidal_record(2.5e9, np.full(5000, 5e-12))
    with pytest.raises(BenchError):
        tank_frequency.window(time, diff, 20e-9, 20)
    with pytest.raises(BenchError):
        tank_frequency.sliding(time, diff, 20e-9, 25e-9, 20)
    with pytest.raises(BenchError):
        tank_frequency.trapezoidal_factor(time, 1e-9, 30e-9, 2.5e9)
    with pytest.raises(BenchError):
        tank_frequency.trapezoidal_factor(time, 1e-9, 1.04e-9, 2.5e9)


def test_garbled_and_missing_tables_fail(tmp_path):
    (tmp_path / "garbled.dat").write_text("time diff\n" + "1e-12 x\n" * 200)
    (tmp_path / "columns.dat").write_text("time level\n" + "1e-12 0.1\n" * 200)
    for name in ("garbled.dat", "columns.dat", "absent.dat"):
        with pytest.raises(BenchError):
            read_table(tmp_path / name, ("time", "diff"))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_decaying_series_settles_where_it_enters_the_band():
    moments = np.arange(20.0)
    values = 1 + 0.5 ** moments
    assert tank_frequency.settled_from(moments, values, 1.0, 0.01) == 7.0
    assert tank_frequency.settled_from(moments, 1 - 0.5 ** moments, 1.0, 0.01) == 7.0
    assert tank_frequency.settled_from(moments, values, 1.0, 2.0) == 0.0


def test_ringing_series_settles_after_its_last_excursion():
    moments = np.arange(10.0)
    values = np.array([5, 0, 0, 3, 0, 0, -2, 0, 0, 0], dtype=float)
    assert tank_frequency.settled_from(moments, values, 0.0, 1.0) == 7.0


@pytest.mark.parametrize("values", [[3.0, 1.0, 1.0, 2.0], [1.0, 1.0, float("nan")], []])
def test_unsettled_series_fails(values):
    with pytest.raises(BenchError):
        tank_frequency.settled_from(np.arange(len(values), dtype=float), values, 1.0, 0.5)
