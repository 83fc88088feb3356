# ==============================================================================
# test_whole_steps.py : tests of the whole-bench step judge
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import whole_steps  # noqa: E402

STEP_S = 5e-12
EN_S = 50e-9
RAMP_S = 100e-9
TARGET = 31


def tank_frequency(code):
    return 2.735e9 - 4.45e6 * code


def synthetic(decide=lambda count, target: count > target, frequency_of=tank_frequency, count_scale=1.0,
              windows=((300e-9, 400e-9), (500e-9, 600e-9)), end=760e-9):
    """A tank that starts at EN, a search with two windows and a third trial, decoded as the deck writes it."""
    time = np.arange(0, end, STEP_S)
    code = np.zeros_like(time)
    count = np.zeros_like(time)
    gate = np.zeros_like(time)
    en = (time >= EN_S).astype(float)

    # Code schedule, decided window by window
    schedule = [(0.0, 0), (250e-9, 64)]
    resolved, bit = 0, 6
    phase = np.zeros_like(time)
    for opened, closed in windows:
        gate[(time >= opened) & (time < closed)] = 1.0
    for number, (opened, closed) in enumerate(windows):
        trial = schedule[-1][1]
        code[:] = 0
        for start, value in schedule:
            code[time >= start] = value
        frequency = np.array([frequency_of(int(value)) for value in code])
        phase = 2 * np.pi * np.cumsum(frequency) * STEP_S
        crossings = whole_steps.rising_crossings(time, np.sin(phase))
        edges = np.count_nonzero((crossings >= opened) & (crossings <= closed))
        measured = int(edges / 8 * count_scale)
        decided = closed + 50e-9
        count[time >= decided] = measured
        resolved = trial if decide(measured, TARGET) else trial & ~(1 << bit)
        bit -= 1
        schedule.append((decided, resolved | (1 << bit)))
    code[:] = 0
    for start, value in schedule:
        code[time >= start] = value
    frequency = np.array([frequency_of(int(value)) for value in code])
    phase = 2 * np.pi * np.cumsum(frequency) * STEP_S
    amplitude = 0.4 * np.clip((time - EN_S) / RAMP_S, 1e-3, 1.0) * (time >= EN_S)
    diff = amplitude * np.sin(phase)
    return {"time": time, "diff": diff, "code": code, "count": count, "window": gate, "enable": en}


def test_correct_search_has_no_wrong_step():
    steps = whole_steps.judge(synthetic(), TARGET)
    assert len(steps) == 2
    assert [step.wrong for step in steps] == [[], []]
    assert steps[0].trial_code == 64 and steps[0].bit == 6
    # Trial 64 runs at 2.4502 GHz, 30.6 counts, so bit 6 is cleared and the next trial is 32
    assert not steps[0].kept and steps[1].trial_code == 32
    assert steps[0].frequency_hz == pytest.approx(tank_frequency(64), rel=2e-3)
    assert steps[1].kept and steps[1].count == 32


def test_swapped_decision_is_wrong():
    steps = whole_steps.judge(synthetic(decide=lambda count, target: count <= target), TARGET)
    assert all("decision" in step.wrong for step in steps)


def test_count_off_by_factor_two_is_wrong():
    steps = whole_steps.judge(synthetic(count_scale=2.0), TARGET)
    assert all("count" in step.wrong for step in steps)


def test_frequency_rising_with_code_is_wrong():
    rising = synthetic(frequency_of=lambda code: 2.170e9 + 4.45e6 * code)
    steps = whole_steps.judge(rising, TARGET)
    assert any("direction" in step.wrong for step in steps)


def test_t90_of_linear_ramp():
    # A linear envelope over 100 ns reaches 90% at 90 ns, within one envelope window
    assert whole_steps.startup_t90(synthetic()) == pytest.approx(0.9 * RAMP_S, abs=2 * whole_steps.ENVELOPE_S)


def test_one_window_is_not_enough():
    with pytest.raises(whole_steps.BenchError):
        whole_steps.judge(synthetic(windows=((300e-9, 400e-9),), end=600e-9), TARGET)


def test_silent_tank_fails():
    table = synthetic()
    table["diff"] = np.zeros_like(table["diff"])
    with pytest.raises(whole_steps.BenchError):
        whole_steps.judge(table, TARGET)


def write_table(path, table, columns=whole_steps.COLUMNS):
    data = np.column_stack([table[name] for name in columns])
    np.savetxt(path, data, header=" ".join(columns), comments="")


def test_main_prints_figures(tmp_path, capsys):
    table = {name: values[::4] for name, values in synthetic().items()}
    write_table(tmp_path / "whole.dat", table)
    assert whole_steps.main(["--target", str(TARGET), "--table", str(tmp_path / "whole.dat")]) == 0
    printed = capsys.readouterr().out
    assert "wrong_steps = 0" in printed and "steps_judged = 2" in printed


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "whole.dat", synthetic(), columns=("time", "diff", "code", "count", "window"))
    assert whole_steps.main(["--target", "31", "--table", str(tmp_path / "whole.dat")]) == 1


def test_garbled_and_absent_tables_fail(tmp_path):
    (tmp_path / "whole.dat").write_text("time diff code count window enable\n1 2 three 4 5 6\n")
    assert whole_steps.main(["--target", "31", "--table", str(tmp_path / "whole.dat")]) == 1
    assert whole_steps.main(["--target", "31", "--table", str(tmp_path / "absent.dat")]) == 1
