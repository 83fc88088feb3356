#!/usr/bin/env python3
# ==============================================================================
# tran_figures.py : span, swing, current and headroom of tran
# ==============================================================================
"""Reads the figures of the tran bench from its waveform table.

The deck writes tran.dat (wrdata, single scale, vector names) with the
columns time, diff (LOP - LON), prescaler (BUFP - BUFN), supply_current,
core_room, buffer_room, converter_room (Vds - Vdsat of the tail devices),
enable and divider (EN and DIV_EN over VDD) and code (the code at the
pins). Each code gets a calibration window that opens a settle time after
the code reached the pins (after EN for the first code) and a use window
that opens a settle time after DIV_EN falls. Frequencies are corrected for
the integrator's error.
"""

import argparse
import os
import sys

import numpy as np

from codestep_periods import held_codes
from tank_frequency import window
from whole_steps import BenchError, read_table, rising_crossings

COLUMNS = ("time", "diff", "prescaler", "supply_current", "core_room", "buffer_room",
           "converter_room", "enable", "divider", "code")
CODES = (0, 64, 127)
PERIODS = 24
ROOMS = ("core", "buffer", "converter")


def average(time, values, first, last):
    """Time average of values from first to last, interpolated at both ends."""
    inside = (time > first) & (time < last)
    moments = np.concatenate(([first], time[inside], [last]))
    samples = np.concatenate(([np.interp(first, time, values)], values[inside], [np.interp(last, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(moments)) / 2 / (last - first))


def extreme(time, values, first, last):
    """Lowest and highest sample from first to last."""
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"fewer than 10 samples from {first * 1e9:.1f} to {last * 1e9:.1f} ns")
    return float(values[inside].min()), float(values[inside].max())


def schedule(table, codes):
    """Moment each code reached the pins (EN for the first), DIV_EN's fall, and the code's end."""
    time = table["time"]
    held, changes = held_codes(time, np.rint(table["code"]).astype(int))
    if tuple(held) != tuple(codes):
        raise BenchError(f"the run holds the codes {held}, not {list(codes)}")
    enable = rising_crossings(time, table["enable"], 0.5)
    falls = rising_crossings(time, -table["divider"], -0.5)
    if len(enable) != 1:
        raise BenchError(f"EN rises {len(enable)} times, not once")
    starts = [enable[0]] + list(changes)
    ends = list(changes) + [time[-1]]
    result = []
    for code, start, end in zip(codes, starts, ends):
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            raise BenchError(f"DIV_EN falls {len(fall)} times while code {code} is held")
        result.append((code, start, float(fall[0]), end))
    return result


def state_windows(table, codes, enable_settle, code_settle, use_settle, periods=PERIODS):
    """Calibration and use windows of every code.

    A window that would run past DIV_EN's fall or past the next code change
    fails the run rather than reading two states.
    """
    time, diff = table["time"], table["diff"]
    result = []
    for number, (code, start, fall, end) in enumerate(schedule(table, codes)):
        opens = start + (enable_settle if number == 0 else code_settle)
        cal = window(time, diff, opens, periods)
        if cal.last > fall:
            raise BenchError(f"code {code}: the calibration window ends {(cal.last - fall) * 1e9:.1f} ns after DIV_EN falls")
        use = window(time, diff, fall + use_settle, periods)
        if use.last > end:
            raise BenchError(f"code {code}: the use window ends {(use.last - end) * 1e9:.1f} ns after the code changes")
        result.append((code, start, cal, use))
    return result


def figures(table, enable_settle, code_settle, use_settle):
    time = table["time"]
    printed = []
    swing_min, shift_max, current_max = np.inf, 0.0, 0.0
    rooms = None
    correction = 0.0
    for code, start, cal, use in state_windows(table, CODES, enable_settle, code_settle, use_settle):
        first, last, cal_hz = cal.first, cal.last, cal.corrected_hz
        correction = max(correction, cal_hz / cal.read_hz - 1.0, use.corrected_hz / use.read_hz - 1.0)

        low, high = extreme(time, table["prescaler"], first, last)
        swing = 1e3 * (high - low) / 2
        current = 1e3 * average(time, table["supply_current"], first, last)
        shift = abs(use.corrected_hz - cal_hz) / 1e6
        printed += [(f"f_code{code}_ghz", use.corrected_hz / 1e9, 6), (f"fcal_code{code}_ghz", cal_hz / 1e9, 6),
                    (f"shift_code{code}_mhz", shift, 4), (f"swing_code{code}_mv", swing, 2),
                    (f"idd_code{code}_ma", current, 4),
                    (f"window_code{code}_ns", (first - start) * 1e9, 2)]
        swing_min = min(swing_min, swing)
        shift_max = max(shift_max, shift)
        current_max = max(current_max, current)
        if code == 0:
            rooms = {name: 1e3 * extreme(time, table[f"{name}_room"], first, last)[0] for name in ROOMS}

    printed += [(f"headroom_{name}_mv", rooms[name], 2) for name in ROOMS]
    printed += [("swing_min_mv", swing_min, 2), ("div_en_shift_mhz", shift_max, 4), ("idd_ma", current_max, 4),
                ("tail_headroom_mv", min(rooms.values()), 2), ("integrator_correction_pct", 100 * correction, 4)]
    return printed


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--enable-settle-ns", type=float, required=True, help="calibration window after EN")
    parser.add_argument("--code-settle-ns", type=float, required=True, help="calibration window after a code change")
    parser.add_argument("--use-settle-ns", type=float, required=True, help="use window after DIV_EN falls")
    parser.add_argument("--table", help="waveform table (default: tran.dat in $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    path = options.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tran.dat")
    try:
        printed = figures(read_table(path, COLUMNS), options.enable_settle_ns * 1e-9,
                          options.code_settle_ns * 1e-9, options.use_settle_ns * 1e-9)
    except BenchError as error:
        print(f"tran_figures: {error}", file=sys.stderr)
        return 1

    for name, value, digits in printed:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
