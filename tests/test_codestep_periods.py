# ==============================================================================
# test_codestep_periods.py : tests of the code-step period judge
# ==============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import codestep_periods  # noqa: E402
from whole_steps import BenchError  # noqa: E402

STEP_S = 5e-12
CHANGES_S = (150e-9, 325e-9)


def synthetic(ratio=4, stall=None, end=500e-9):
    """Tank at codes 63, 64, 63 with DIV4 at tank / ratio; stall = (from, to) holds DIV4 low."""
    time = np.arange(0, end, STEP_S)
    code = np.where((time >= CHANGES_S[0]) & (time < CHANGES_S[1]), 64, 63).astype(float)
    frequency = 2.45e9 - 4.4e6 * code
    cycles = np.cumsum(frequency) * STEP_S
    diff = 0.5 * np.sin(2 * np.pi * cycles)
    divided = ((np.floor(cycles * 2 / ratio) % 2) == 1).astype(float)
    if stall:
        divided[(time >= stall[0]) & (time < stall[1])] = 0.0
    return {"time": time, "diff": diff, "divided": divided, "code": code}


def test_clean_divider_has_no_wrong_period():
    results = codestep_periods.judge(synthetic(), 50e-9)
    assert [(before, after) for before, after, *_ in results] == [(63, 64), (64, 63)]
    assert all(wrong == 0 for _, _, wrong, _, _ in results)
    # 125 ns after the settle at about 2.17 GHz / 4
    assert all(62 <= checked <= 72 for _, _, _, checked, _ in results)


def test_divide_by_two_is_wrong_everywhere():
    results = codestep_periods.judge(synthetic(ratio=2), 50e-9)
    assert all(wrong >= checked for _, _, wrong, checked, _ in results)


def test_stall_inside_settle_is_forgiven_but_not_after():
    stall = (CHANGES_S[0] + 5e-9, CHANGES_S[0] + 30e-9)
    short, long = codestep_periods.judge(synthetic(stall=stall), 25e-9), codestep_periods.judge(synthetic(stall=stall), 50e-9)
    assert short[0][2] > 0 and short[1][2] == 0
    assert long[0][2] == 0
    assert 29e-9 < long[0][4] < 33e-9


def test_stall_after_second_change_is_caught():
    stall = (CHANGES_S[1] + 80e-9, CHANGES_S[1] + 90e-9)
    first, second = codestep_periods.judge(synthetic(stall=stall), 50e-9)
    assert first[2] == 0 and second[2] >= 2


def write_table(path, table, columns=codestep_periods.COLUMNS):
    rows = np.column_stack([table[name] for name in columns])
    np.savetxt(path, rows[::4], header=" ".join(columns), comments="")


def test_main_prints_figures(tmp_path, capsys):
    write_table(tmp_path / "codestep.dat", synthetic())
    assert codestep_periods.main(["--settle-cycles", "2", "--table", str(tmp_path / "codestep.dat")]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^wrong_periods = 0$", printed, re.M)
    assert re.search(r"^wrong_63_64 = 0$", printed, re.M)


def test_one_change_fails():
    table = synthetic()
    table["code"][table["time"] >= CHANGES_S[1]] = 64
    with pytest.raises(BenchError):
        codestep_periods.judge(table, 50e-9)


def test_settle_past_the_next_change_fails():
    with pytest.raises(BenchError):
        codestep_periods.judge(synthetic(), 195e-9)


def test_missing_and_garbled_tables_fail(tmp_path):
    write_table(tmp_path / "short.dat", synthetic(), columns=("time", "diff", "code"))
    (tmp_path / "garbled.dat").write_text("time diff divided code\n1 2 x 4\n")
    for name in ("short.dat", "garbled.dat", "absent.dat"):
        assert codestep_periods.main(["--settle-cycles", "2", "--table", str(tmp_path / name)]) == 1


def test_settle_matches_the_logic():
    rtl = (ROOT / "rtl" / "paswo_cal.sv").read_text()
    config = (ROOT / "signoff" / "paswo.toml").read_text()
    cycles = re.search(r"SettleCycles\s*=\s*10'd(\d+)", rtl).group(1)
    assert f"codestep_periods.py --settle-cycles {cycles}\"" in config


@pytest.mark.parametrize("first, second", [(30e-9, 10e-9), (10e-9, 30e-9)])
def test_recovery_is_the_longer_of_both_steps(tmp_path, capsys, first, second):
    table = synthetic()
    for change, length in zip(CHANGES_S, (first, second)):
        table["divided"][(table["time"] >= change + 2e-9) & (table["time"] < change + length)] = 0.0
    write_table(tmp_path / "codestep.dat", table)
    assert codestep_periods.main(["--settle-cycles", "2", "--table", str(tmp_path / "codestep.dat")]) == 0
    recovered = float(re.search(r"^recovery_ns = (\S+)$", capsys.readouterr().out, re.M).group(1))
    assert 29 < recovered < 33


def test_skew_between_bit_lines_is_one_change():
    table = synthetic()
    skewed = (table["time"] >= CHANGES_S[0]) & (table["time"] < CHANGES_S[0] + 2e-9)
    table["code"][skewed] = 0
    results = codestep_periods.judge(table, 50e-9)
    assert [(before, after) for before, after, *_ in results] == [(63, 64), (64, 63)]
    assert results[0][4] == 0.0


def test_divider_edge_after_the_last_tank_edge_is_not_judged():
    table = synthetic()
    # DIV4 lags the tank by about 1.9 tank periods, as the divider chain can
    lag = 180
    table["divided"] = np.concatenate((np.zeros(lag), table["divided"][:-lag]))
    edges = codestep_periods.rising_crossings(table["time"], table["divided"], 0.5)
    cut = np.searchsorted(table["time"], edges[-1]) + 2
    table = {name: column[:cut] for name, column in table.items()}
    results = codestep_periods.judge(table, 50e-9)
    assert all(wrong == 0 for _, _, wrong, _, _ in results)
