#!/usr/bin/env python3
# ==============================================================================
# codestep_periods.py : DIV4 periods after a code step
# ==============================================================================
"""Counts the tank periods inside every DIV4 period after each code change.

The deck writes codestep.dat (wrdata, single scale, vector names) with the
columns time, diff (LOP - LON), divided (DIV4 over VDD) and code. A DIV4
period is wrong when it does not span four tank periods, to within half a
tank period, on the tank's own edges of the same run. Periods
are judged from the end of the logic's settle after each change to the next
change, and a DIV4 edge count short of the tank's by more than one adds the
missing periods as wrong.
"""

import argparse
import os
import sys

import numpy as np

from whole_steps import BenchError, read_table, rising_crossings

COLUMNS = ("time", "diff", "divided", "code")
CLOCK_S = 25e-9
# A code held for less than this is a skew between bit lines, not a code
HELD_S = 5e-9
# Judged span after the settle needs this many DIV4 periods at least
LEAST_PERIODS = 10


def tank_periods(tank, moments):
    """Tank periods elapsed at each moment, interpolated between tank edges."""
    return np.interp(moments, tank, np.arange(len(tank)))


def bad_periods(tank, edges):
    """Mask of DIV4 periods that do not span four tank periods."""
    return np.abs(np.diff(tank_periods(tank, edges)) - 4) > 0.5


def divider_edges(tank, divided, start, stop):
    """DIV4 edges from start to stop that tank edges enclose on both sides.

    The divider's delay puts its last edges after the tank's last edge of the
    record, where the tank count cannot be interpolated.
    """
    return divided[(divided >= max(start, tank[0])) & (divided < min(stop, tank[-1]))]


def judge_step(tank, divided, start, stop):
    """Wrong DIV4 periods between start and stop, and the periods checked."""
    edges = divider_edges(tank, divided, start, stop)
    if len(edges) < LEAST_PERIODS + 1:
        raise BenchError(f"only {len(edges)} DIV4 edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    wrong = int(np.count_nonzero(bad_periods(tank, edges)))
    # A record cut short by a stopped divider holds too few periods
    expected = int(np.diff(tank_periods(tank, [edges[0], min(stop, tank[-1])]))[0] // 4)
    missing = max(0, expected - (len(edges) - 1) - 1)
    return wrong + missing, len(edges) - 1


def recovery(tank, divided, change, stop):
    """Time from the code change to the start of the last run of good periods."""
    edges = divider_edges(tank, divided, change, stop)
    bad = np.nonzero(bad_periods(tank, edges))[0]
    return 0.0 if len(bad) == 0 else edges[bad[-1] + 1] - change


def judge(table, settle_s):
    time = table["time"]
    tank = rising_crossings(time, table["diff"])
    divided = rising_crossings(time, table["divided"], 0.5)
    codes, changes = held_codes(time, np.rint(table["code"]).astype(int))
    if len(changes) != 2:
        raise BenchError(f"the code moves {len(changes)} times between held values, not twice")
    results = []
    bounds = changes + [time[-1]]
    for number in range(2):
        change, stop = bounds[number], bounds[number + 1]
        wrong, checked = judge_step(tank, divided, change + settle_s, stop)
        results.append((codes[number], codes[number + 1], wrong, checked, recovery(tank, divided, change, stop)))
    return results


def held_codes(time, code):
    """Codes held for HELD_S or longer, and the moments that each one was left."""
    starts = np.concatenate(([0], np.nonzero(np.diff(code) != 0)[0] + 1))
    ends = np.concatenate((starts[1:] - 1, [len(code) - 1]))
    held = []
    for start, end in zip(starts, ends):
        if time[end] - time[start] < HELD_S:
            continue
        if held and held[-1][0] == code[start]:
            held[-1][1] = time[end]
        else:
            held.append([code[start], time[end]])
    return [value for value, _ in held], [left for _, left in held[:-1]]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--settle-cycles", type=int, required=True, help="clk cycles of paswo_cal's settle")
    parser.add_argument("--table", help="waveform table (default: codestep.dat in $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    path = options.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codestep.dat")
    try:
        results = judge(read_table(path, COLUMNS), options.settle_cycles * CLOCK_S)
    except BenchError as error:
        print(f"codestep_periods: {error}", file=sys.stderr)
        return 1

    for before, after, wrong, checked, recovered in results:
        print(f"code {before} to {after}: {wrong} wrong of {checked} periods after the settle, "
              f"periods right from {recovered * 1e9:.1f} ns after the change")
        print(f"wrong_{before}_{after} = {wrong}")
        print(f"recovery_{before}_{after}_ns = {recovered * 1e9:.2f}")
    print(f"wrong_periods = {sum(result[2] for result in results)}")
    print(f"recovery_ns = {max(result[4] for result in results) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
