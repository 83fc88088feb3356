#!/usr/bin/env python3
# ==============================================================================
# plot_calibration.py : calibration error across the band, model
# ==============================================================================
"""Plot the distance of the calibrated use-state frequency from each target.

Each argument is CORNER=LOG, where LOG is the calibration.log that the model
bench wrote at that corner, one 'target ... error ... MHz' line per event.
"""

import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^target (\S+) MHz count (\d+) code (\d+) use (\S+) MHz error (\S+) MHz\s*$", re.MULTILINE)


def read_events(path):
    """(target MHz, code, error MHz) of every event, in the order run."""
    with open(path) as handle:
        text = handle.read()
    events = [(float(target), int(code), float(error)) for target, _, code, _, error in LINE.findall(text)]
    if not events or "calibration finished" not in text:
        raise ValueError(f"{path} holds no finished calibration sweep")
    return events


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", help="CORNER=path/to/calibration.log")
    parser.add_argument("--source", required=True, help="the run that made the logs, printed under the plot")
    parser.add_argument("-o", "--output", default="doc/calibration.png")
    options = parser.parse_args(arguments)

    figure, axes = plt.subplots(figsize=(8, 3.2), dpi=100)
    for run in options.runs:
        corner, _, path = run.partition("=")
        events = sorted(read_events(path))
        worst = max(error for _, _, error in events)
        axes.plot([target / 1e3 for target, _, _ in events], [error for _, _, error in events],
                  linewidth=0.7, label=f"{corner} (worst {worst:.2f} MHz)")
    axes.axhline(5.0, color="grey", linestyle="--", linewidth=0.8)
    axes.axvspan(2.400, 2.4835, color="grey", alpha=0.12, linewidth=0)
    axes.set_xlabel("target (GHz)")
    axes.set_ylabel("|f(code) - target| (MHz)")
    axes.legend(fontsize=8, loc="upper right")
    figure.text(0.01, 0.01, f"model, {options.source}", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
