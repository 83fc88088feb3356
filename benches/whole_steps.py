#!/usr/bin/env python3
# ==============================================================================
# whole_steps.py : search steps of the whole-circuit bench
# ==============================================================================
"""Judges each search step of the whole-circuit bench from its waveform table.

The deck writes whole.dat (wrdata, single scale, vector names) with the
columns time, diff (LOP - LON), code, count, window (the counter gate
after its synchroniser) and enable (EN). Digital columns are
already decoded to integers by the deck. A step is wrong when the logic's
count differs by more than one from the tank's rising edges in the same gate
divided by eight, when the decision disagrees with that count against the
target, or when the next trial's frequency moves the wrong way.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

COLUMNS = ("time", "diff", "code", "count", "window", "enable")

# Settling allowed after a code change before the next trial's frequency is taken
SETTLE_S = 20e-9
# Envelope window for the start-up amplitude
ENVELOPE_S = 2e-9


class BenchError(Exception):
    """The waveform cannot be judged."""


@dataclass
class Step:
    trial_code: int
    bit: int
    count: int
    rf_edges: int
    kept: bool
    frequency_hz: float
    next_frequency_hz: float
    wrong: list


def read_table(path, columns=COLUMNS):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    names = [name.lower() for name in header]
    if missing := [name for name in columns if name not in names]:
        raise BenchError(f"{path} lacks the columns {', '.join(missing)}")
    if rows.shape[0] < 100 or rows.shape[1] != len(names):
        raise BenchError(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]} columns, not a waveform")
    table = {name: rows[:, names.index(name)] for name in columns}
    if not np.all(np.isfinite(rows)) or np.any(np.diff(table["time"]) < 0):
        raise BenchError(f"{path} holds non-finite values or time that runs backwards")
    return table


def rising_crossings(time, signal, level=0.0):
    """Interpolated times at which signal rises through level."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges_between(time, bits):
    """Rising and falling times of a 0/1 column, as two arrays."""
    high = bits > 0.5
    rise = time[1:][~high[:-1] & high[1:]]
    fall = time[1:][high[:-1] & ~high[1:]]
    return rise, fall


def value_at(time, column, moment):
    return int(round(column[min(np.searchsorted(time, moment), len(time) - 1)]))


def frequency(crossings, start, stop):
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < 3:
        raise BenchError(f"fewer than three tank edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def judge(table, target):
    time, code = table["time"], table["code"]
    crossings = rising_crossings(time, table["diff"])
    rise, fall = edges_between(time, table["window"])
    if len(rise) < 2 or len(fall) < 2 or fall[0] < rise[0]:
        raise BenchError(f"the counter gate opened {len(rise)} and closed {len(fall)} times; two whole windows are needed")
    changes = time[1:][np.diff(code) != 0]
    steps, previous_code = [], 0
    for number in range(2):
        opened, closed = rise[number], fall[number]
        trial = value_at(time, code, (opened + closed) / 2)
        added = trial & ~previous_code
        if added == 0 or added & (added - 1):
            raise BenchError(f"trial {number + 1} (code {trial}) does not add exactly one bit to code {previous_code}")
        bit = added.bit_length() - 1

        # The next trial's code is the one at the next gate, or at the end of the run
        horizon = rise[number + 1] if number + 1 < len(rise) else time[-1]
        moves = changes[(changes > closed) & (changes < horizon)]
        if len(moves) == 0:
            raise BenchError(f"the code never changes after window {number + 1}")
        stable = moves[-1]
        after = value_at(time, code, stable + 1e-12)
        later = changes[changes > stable]
        stop = later[0] if len(later) else time[-1]
        if stop - stable <= SETTLE_S:
            raise BenchError(f"the trial after window {number + 1} lasts {1e9 * (stop - stable):.1f} ns, too short to measure")

        count = value_at(time, table["count"], stable + 1e-12)
        kept = bool(after & added)
        edges = int(np.count_nonzero((crossings >= opened) & (crossings <= closed)))
        here = frequency(crossings, opened, closed)
        following = frequency(crossings, stable + SETTLE_S, stop)
        wrong = []
        if abs(count - edges / 8) > 1:
            wrong.append("count")
        if kept != (count > target):
            wrong.append("decision")
        if (following < here) != kept:
            wrong.append("direction")
        steps.append(Step(trial, bit, count, edges, kept, here, following, wrong))
        previous_code = trial if kept else trial & ~added
    return steps


def startup_t90(table):
    """Enable to 90% of the amplitude that the tank holds before the first trial."""
    time, diff = table["time"], np.abs(table["diff"])
    rise, _ = edges_between(time, table["enable"])
    gate_rise, _ = edges_between(time, table["window"])
    if len(rise) == 0:
        raise BenchError("EN never rises")
    changes = time[1:][np.diff(table["code"]) != 0]
    changes = changes[changes > rise[0]]
    settled = changes[0] if len(changes) else (gate_rise[0] if len(gate_rise) else time[-1])
    starts = np.arange(rise[0], settled - ENVELOPE_S, ENVELOPE_S)
    if len(starts) < 5:
        raise BenchError("too little time between EN and the first trial for an envelope")
    envelope = np.array([diff[(time >= start) & (time < start + ENVELOPE_S)].max(initial=0.0) for start in starts])
    final = envelope[-3:].mean()
    if final <= 0:
        raise BenchError("the tank never oscillates")
    reached = np.nonzero(envelope >= 0.9 * final)[0]
    return starts[reached[0]] + ENVELOPE_S - rise[0]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--target", type=int, required=True, help="target count of the bench's window")
    parser.add_argument("--table", help="waveform table (default: whole.dat in $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    path = options.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "whole.dat")
    try:
        table = read_table(path)
        steps = judge(table, options.target)
        t90 = startup_t90(table)
    except BenchError as error:
        print(f"whole_steps: {error}", file=sys.stderr)
        return 1

    for number, step in enumerate(steps, 1):
        print(f"step {number}: trial code {step.trial_code}, bit {step.bit}, count {step.count}, "
              f"RF edges / 8 {step.rf_edges / 8:.2f}, {'kept' if step.kept else 'cleared'}, "
              f"{step.frequency_hz / 1e9:.4f} GHz, next trial {step.next_frequency_hz / 1e9:.4f} GHz"
              + (f", wrong: {' '.join(step.wrong)}" if step.wrong else ""))
        print(f"step{number}_code = {step.trial_code}")
        print(f"step{number}_count = {step.count}")
        print(f"step{number}_kept = {int(step.kept)}")
        print(f"step{number}_f_ghz = {step.frequency_hz / 1e9:.6f}")
    print(f"steps_judged = {len(steps)}")
    print(f"wrong_steps = {sum(bool(step.wrong) for step in steps)}")
    print(f"t90_ns = {t90 * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
