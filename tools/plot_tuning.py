#!/usr/bin/env python3
# ==============================================================================
# plot_tuning.py : frequency against code from ac bench logs
# ==============================================================================
"""Plot the tank's impedance-peak frequency against code, one curve per corner.

Each argument is CORNER=LOG, where LOG is the run.log of one ``ac`` run, whose
128 ``fpeak`` lines hold the frequency of codes 0 to 127 in order.
"""

import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = 128


def read_peaks(path):
    with open(path) as handle:
        peaks = [float(value) for value in re.findall(r"(?m)^fpeak\s*=\s*(\S+)", handle.read())]
    if len(peaks) != CODES:
        raise ValueError(f"{path} holds {len(peaks)} fpeak lines, not {CODES}")
    return peaks


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", help="CORNER=path/to/run.log")
    parser.add_argument("--source", required=True, help="the run that made the logs, printed under the plot")
    parser.add_argument("-o", "--output", default="doc/tuning.png")
    options = parser.parse_args(arguments)

    figure, (curve, steps) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for run in options.runs:
        corner, _, path = run.partition("=")
        peaks = read_peaks(path)
        curve.plot(range(CODES), [peak / 1e9 for peak in peaks], label=corner)
        steps.plot(range(1, CODES), [(a - b) / 1e6 for a, b in zip(peaks, peaks[1:])], label=corner)

    curve.axhline(2.58, color="grey", linestyle="--", linewidth=0.8)
    curve.axhline(2.30, color="grey", linestyle="--", linewidth=0.8)
    curve.set_xlabel("code")
    curve.set_ylabel("frequency (GHz)")
    curve.legend(fontsize=8)
    steps.axhline(7.0, color="grey", linestyle="--", linewidth=0.8)
    steps.set_xlabel("code")
    steps.set_ylabel("step to the next code (MHz)")
    figure.text(0.01, 0.01, f"extracted core, {options.source}", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
