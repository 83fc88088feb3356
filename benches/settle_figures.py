#!/usr/bin/env python3
# ==============================================================================
# settle_figures.py : tank frequency and buffer tail settling after EN
# ==============================================================================
"""Reads the settling figures of the settle bench from its waveform table.

The deck writes settle.dat (wrdata, single scale, vector names) with the
columns time, diff (LOP - LON), buffer_tail (drain current of the buffer's
tail device), enable (EN over VDD) and code (the code at the pins). Code 0
is held from EN for the reference time and more, then the code steps to 63
and to 64. The EN figures are read from the windows before the first code
change, the code step figure from the windows after the step to 64.
"""
import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from codestep_periods import held_codes
from tank_frequency import settled_from, sliding
from whole_steps import BenchError, read_table, rising_crossings

COLUMNS        = ("time", "diff", "buffer_tail", "enable", "code")
STEP_CODES     = (0, 63, 64)
SAMPLES_NS     = (20, 50, 100)
TAIL_TOLERANCE = 0.01
CURVE          = "settle_curve.csv"


@dataclass
class Settle:
    bias_settle_s: float
    tail_settle_s: float
    tail_a: float
    settled_hz: float
    samples_hz: dict
    correction: float
    moments_s: np.ndarray
    frequencies_hz: np.ndarray
    step_settle_s: float
    step_settled_hz: float


# ------------------------------------------------------------------------------
# Enable edge and period averages
# ------------------------------------------------------------------------------
def enable_moment(time, enable):
    rises = rising_crossings(time, enable, 0.5)
    if len(rises) != 1:
        raise BenchError(f"EN rises through VDD/2 {len(rises)} times, not once")
    return rises[0]


def period_averages(time, signal, crossings):
    """Mean of signal over each tank period, and the period midpoints."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    at = np.interp(crossings, time, integral)
    return np.diff(at) / np.diff(crossings), (crossings[1:] + crossings[:-1]) / 2


def nearest(moments, moment):
    return int(np.argmin(np.abs(moments - moment)))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def code_changes(time, code):
    """Moments at which code 63 and code 64 reached the pins."""
    codes, changes = held_codes(time, np.rint(code).astype(int))
    if tuple(codes) != STEP_CODES:
        raise BenchError(f"the run holds the codes {codes}, not {list(STEP_CODES)}")
    return changes


def step_settle(time, diff, change, periods, tolerance_hz, reference_s):
    """Settling of the frequency after the step to code 64, and its reference."""
    first, last, corrected = sliding(time, diff, change, time[-1], periods)
    if len(first) == 0 or time[-1] < change + reference_s + (last[-1] - first[-1]) / 2:
        raise BenchError(f"the record stops {(time[-1] - change) * 1e9:.1f} ns after the step to code 64, "
                         f"before its reference window ends")
    moments = (first + last) / 2 - change
    settled = corrected[nearest(moments, reference_s)]
    return settled_from(moments, corrected, settled, tolerance_hz), settled


def judge(table, periods=20, tolerance_hz=0.5e6, reference_s=300e-9, step_reference_s=100e-9):
    time, diff = table["time"], table["diff"]
    enabled = enable_moment(time, table["enable"])
    to_63, to_64 = code_changes(time, table["code"])

    # Frequency windows at code 0
    first, last, corrected = sliding(time, diff, enabled, to_63, periods)
    reach = enabled + reference_s + (last[-1] - first[-1]) / 2 if len(first) else np.inf
    if to_63 < reach:
        raise BenchError(f"code 0 is held {(to_63 - enabled) * 1e9:.1f} ns after EN, "
                         f"not past the reference window at {reference_s * 1e9:.0f} ns")
    moments = (first + last) / 2 - enabled
    settled = corrected[nearest(moments, reference_s)]
    bias_settle = settled_from(moments, corrected, settled, tolerance_hz)
    correction = np.max(corrected * (last - first) / periods - 1)

    # Buffer tail per tank period
    crossings = rising_crossings(time, diff)
    crossings = crossings[(crossings >= enabled) & (crossings <= to_63)]
    averages, centres = period_averages(time, table["buffer_tail"], crossings)
    centres = centres - enabled
    final = averages[nearest(centres, reference_s)]
    if final == 0:
        raise BenchError("the buffer tail carries no current at the reference")
    tail_settle = settled_from(centres, averages, final, TAIL_TOLERANCE * abs(final))

    samples = {ns: corrected[nearest(moments, ns * 1e-9)] for ns in SAMPLES_NS}
    step, step_settled = step_settle(time, diff, to_64, periods, tolerance_hz, step_reference_s)
    return Settle(bias_settle, tail_settle, final, settled, samples, correction, moments, corrected,
                  step, step_settled)


def write_curve(path, settle):
    rows = np.column_stack((settle.moments_s * 1e9, settle.frequencies_hz / 1e9))
    np.savetxt(path, rows, fmt=("%.4f", "%.9f"), delimiter=",", header="time_ns,frequency_ghz", comments="")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Settling of the tank frequency and buffer tail after EN.")
    parser.add_argument("--table", help="waveform table (default: settle.dat in $SIGNOFF_DIR)")
    parser.add_argument("--periods", type=int, default=20, help="tank periods in each frequency window")
    parser.add_argument("--tolerance-mhz", type=float, default=0.5, help="settled band around the reference")
    parser.add_argument("--reference-ns", type=float, default=300.0, help="reference moment after EN")
    parser.add_argument("--step-reference-ns", type=float, default=100.0,
                        help="reference moment after the step to code 64")
    options = parser.parse_args(arguments)
    path = options.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.dat")
    try:
        settle = judge(read_table(path, COLUMNS), options.periods, options.tolerance_mhz * 1e6,
                       options.reference_ns * 1e-9, options.step_reference_ns * 1e-9)
    except BenchError as error:
        print(f"settle_figures: {error}", file=sys.stderr)
        return 1
    write_curve(os.path.join(os.path.dirname(os.path.abspath(path)), CURVE), settle)

    print(f"frequency within {options.tolerance_mhz} MHz of {settle.settled_hz / 1e9:.6f} GHz from "
          f"{settle.bias_settle_s * 1e9:.2f} ns after EN, buffer tail within {TAIL_TOLERANCE:.0%} of "
          f"{settle.tail_a * 1e3:.4f} mA from {settle.tail_settle_s * 1e9:.2f} ns")
    print(f"bias_settle_ns = {settle.bias_settle_s * 1e9:.3f}")
    print(f"buffer_tail_settle_ns = {settle.tail_settle_s * 1e9:.3f}")
    print(f"buffer_tail_ma = {settle.tail_a * 1e3:.5f}")
    print(f"f_settled_ghz = {settle.settled_hz / 1e9:.6f}")
    for ns, frequency in settle.samples_hz.items():
        print(f"f_at_{ns}ns_ghz = {frequency / 1e9:.6f}")
    print(f"integrator_correction_pct = {settle.correction * 100:.5f}")
    print(f"code_step_settle_ns = {settle.step_settle_s * 1e9:.3f}")
    print(f"f_code64_ghz = {settle.step_settled_hz / 1e9:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
