# ==============================================================================
# test_settle_figures.py : tests of the settle bench figures
# ==============================================================================
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import plot_settle  # noqa: E402
import settle_figures  # noqa: E402
from whole_steps import BenchError  # noqa: E402

EN_S        = 10e-9
FINAL_HZ    = 2.45e9
DELTA_HZ    = 40e6
TAU_S       = 40e-9
TAIL_A      = 2.2e-3
TAIL_DELTA  = 0.8e-3
TAIL_TAU_S  = 25e-9
RIPPLE_A    = 0.3e-3
TOLERANCE   = 0.5e6
REFERENCE_S = 300e-9
PERIODS     = 20
STEPS_S     = (3e-12, 6e-12)
TO_63_S     = EN_S + 312e-9
TO_64_S     = EN_S + 412e-9
CODE63_HZ   = 2.40e9
CODE64_HZ   = 2.39e9
STEP_HZ     = 5e6
STEP_TAU_S  = 8e-9
STEP_REF_S  = 100e-9


def synthetic(sign=1, tail_sign=1, end=EN_S + 530e-9, enable=None):
    """A tank that starts at EN and approaches its final frequency and tail current exponentially.

    Code 63 follows at TO_63_S with a steady frequency, and code 64 at
    TO_64_S, whose frequency approaches its own final value from the side
    that sign gives.
    """
    steps = np.random.default_rng(3).uniform(*STEPS_S, int(end / 4.4e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= end]
    after = np.clip(time - EN_S, 0, None)
    frequency = FINAL_HZ + sign * DELTA_HZ * np.exp(-after / TAU_S)
    frequency[time >= TO_63_S] = CODE63_HZ
    stepped = time >= TO_64_S
    frequency[stepped] = CODE64_HZ + sign * STEP_HZ * np.exp(-(time[stepped] - TO_64_S) / STEP_TAU_S)
    code = 63.0 * (time >= TO_63_S) + 1.0 * (time >= TO_64_S)

    # Phase advanced as trapezoidal integration does, 2 atan(w h / 2) per step
    advance = 2 * np.arctan(math.pi * frequency[:-1] * np.diff(time)) * (time[:-1] >= EN_S)
    phase = np.concatenate(([0.0], np.cumsum(advance)))
    diff = 0.45 * np.sin(phase) * (time > EN_S)
    tail = TAIL_A + tail_sign * TAIL_DELTA * np.exp(-after / TAIL_TAU_S) + RIPPLE_A * np.sin(2 * phase)
    if enable is None:
        enable = np.clip((time - EN_S) / 100e-12 + 0.5, 0, 1)
    return {"time": time, "diff": diff, "buffer_tail": tail, "enable": enable, "code": code}


def window_mean(sign, moment):
    """Mean frequency of a window of PERIODS periods centred on moment after EN."""
    half = PERIODS / FINAL_HZ / (2 * TAU_S)
    return FINAL_HZ + sign * DELTA_HZ * math.exp(-moment / TAU_S) * math.sinh(half) / half


def first_settled(delta, tau, tolerance, reference):
    """Moment after which an exponential stays within tolerance of its value at reference."""
    return -tau * math.log(tolerance / abs(delta) + math.exp(-reference / tau))


# ------------------------------------------------------------------------------
# Settle times from a known approach
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("sign, tail_sign", [(1, 1), (-1, -1), (1, -1), (-1, 1)])
def test_settle_times_match_the_time_constants(sign, tail_sign):
    settle = settle_figures.judge(synthetic(sign, tail_sign))
    period = 1 / FINAL_HZ

    half = PERIODS * period / (2 * TAU_S)
    expected = first_settled(DELTA_HZ * math.sinh(half) / half, TAU_S, TOLERANCE, REFERENCE_S)
    assert expected - 0.05e-9 <= settle.bias_settle_s <= expected + 1.5 * period

    final = TAIL_A + tail_sign * TAIL_DELTA * math.exp(-REFERENCE_S / TAIL_TAU_S)
    expected = first_settled(TAIL_DELTA, TAIL_TAU_S, 0.01 * final, REFERENCE_S)
    assert expected - 0.05e-9 <= settle.tail_settle_s <= expected + 1.5 * period
    assert settle.tail_a == pytest.approx(final, rel=1e-4)

    half = PERIODS / CODE64_HZ / (2 * STEP_TAU_S)
    expected = first_settled(STEP_HZ * math.sinh(half) / half, STEP_TAU_S, TOLERANCE, STEP_REF_S)
    assert expected - 0.05e-9 <= settle.step_settle_s <= expected + 1.5 / CODE64_HZ


def test_frequencies_are_the_window_means():
    settle = settle_figures.judge(synthetic())
    reference = settle.moments_s[np.argmin(np.abs(settle.moments_s - REFERENCE_S))]
    assert settle.settled_hz == pytest.approx(window_mean(1, reference), abs=2e3)
    for ns, frequency in settle.samples_hz.items():
        moment = settle.moments_s[np.argmin(np.abs(settle.moments_s - ns * 1e-9))]
        assert abs(moment - ns * 1e-9) < 0.5 / FINAL_HZ
        assert frequency == pytest.approx(window_mean(1, moment), abs=20e3)


def test_correction_is_the_largest_of_the_windows():
    settle = settle_figures.judge(synthetic())
    low, high = STEPS_S
    cubes = (high ** 4 - low ** 4) / (4 * (high - low)) / ((low + high) / 2)
    expected = (2 * math.pi * (FINAL_HZ + DELTA_HZ)) ** 2 * cubes / 12
    assert settle.correction == pytest.approx(expected, rel=0.05)


# ------------------------------------------------------------------------------
# Records that cannot be judged
# ------------------------------------------------------------------------------
def test_record_ending_before_the_reference_fails():
    table = synthetic()
    table["code"][table["time"] >= EN_S + 290e-9] = 63
    with pytest.raises(BenchError):
        settle_figures.judge(table)


def test_record_ending_before_the_step_reference_fails():
    with pytest.raises(BenchError):
        settle_figures.judge(synthetic(end=TO_64_S + 90e-9))


def test_missing_code_step_fails():
    table = synthetic()
    table["code"][table["time"] >= TO_64_S] = 63
    with pytest.raises(BenchError):
        settle_figures.judge(table)


@pytest.mark.parametrize("level", [0.0, 1.0])
def test_missing_enable_edge_fails(level):
    table = synthetic()
    table["enable"] = np.full_like(table["time"], level)
    with pytest.raises(BenchError):
        settle_figures.judge(table)


def test_second_enable_edge_fails():
    table = synthetic()
    table["enable"][(table["time"] > 200e-9) & (table["time"] < 210e-9)] = 0.0
    with pytest.raises(BenchError):
        settle_figures.judge(table)


# ------------------------------------------------------------------------------
# Script and plot
# ------------------------------------------------------------------------------
def write_table(path, table):
    rows = np.column_stack([table[name] for name in settle_figures.COLUMNS])
    np.savetxt(path, rows, header=" ".join(settle_figures.COLUMNS), comments="")


def test_main_prints_figures_and_writes_the_curve(tmp_path, capsys):
    write_table(tmp_path / "settle.dat", synthetic())
    assert settle_figures.main(["--table", str(tmp_path / "settle.dat")]) == 0
    printed = capsys.readouterr().out
    names = ("bias_settle_ns", "buffer_tail_settle_ns", "buffer_tail_ma", "f_settled_ghz", "f_at_20ns_ghz",
             "f_at_50ns_ghz", "f_at_100ns_ghz", "integrator_correction_pct", "code_step_settle_ns",
             "f_code64_ghz")
    figures = {name: float(re.search(rf"^{name} = (\S+)$", printed, re.M).group(1)) for name in names}
    assert figures["f_settled_ghz"] == pytest.approx(FINAL_HZ / 1e9, abs=1e-4)
    assert 150 < figures["bias_settle_ns"] < 200
    assert figures["f_code64_ghz"] == pytest.approx(CODE64_HZ / 1e9, abs=1e-4)

    curve = np.loadtxt(tmp_path / "settle_curve.csv", delimiter=",", skiprows=1)
    assert curve.shape[1] == 2 and len(curve) > 700 and np.all(np.diff(curve[:, 0]) > 0)


def test_garbled_and_missing_tables_fail(tmp_path, capsys):
    (tmp_path / "garbled.dat").write_text("time diff buffer_tail enable code\n1 2 x 4 0\n")
    for name in ("garbled.dat", "absent.dat"):
        assert settle_figures.main(["--table", str(tmp_path / name)]) == 1
        message = capsys.readouterr().err
        assert message.startswith("settle_figures: ") and message.count("\n") == 1


def test_plot_is_small(tmp_path):
    pytest.importorskip("matplotlib")
    moments = np.arange(4.0, 320.0, 0.4)
    curve = np.column_stack((moments, (FINAL_HZ + DELTA_HZ * np.exp(-moments * 1e-9 / TAU_S)) / 1e9))
    np.savetxt(tmp_path / "settle_curve.csv", curve, delimiter=",", header="time_ns,frequency_ghz", comments="")
    picture = tmp_path / "settle.png"
    runs = [f"{corner}={tmp_path / 'settle_curve.csv'}" for corner in ("slow", "fast")]
    assert plot_settle.main(runs + ["--source", "synthetic", "-o", str(picture)]) == 0
    assert 0 < picture.stat().st_size < 100e3


def test_plot_without_matplotlib_stops_with_one_line(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(SystemExit) as stop:
        plot_settle.main([f"tt={tmp_path / 'settle_curve.csv'}", "--source", "synthetic"])
    assert "matplotlib" in str(stop.value.code) and "\n" not in str(stop.value.code)
