#!/usr/bin/env python3
# ==============================================================================
# plot_settle.py : tank frequency settling after EN
# ==============================================================================
import argparse
import sys

import numpy as np


def read_curve(path):
    """Time after EN (ns) and corrected frequency (GHz) of every window."""
    try:
        curve = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if curve.shape[1] != 2 or len(curve) < 2:
        raise ValueError(f"{path} holds no settle curve")
    return curve[:, 0], curve[:, 1]


def pyplot():
    try:
        import matplotlib
    except ImportError:
        sys.exit("plot_settle: matplotlib is not installed (pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plot the tank frequency against time after EN.")
    parser.add_argument("runs", nargs="+", help="CORNER=path/to/settle_curve.csv")
    parser.add_argument("--source", required=True, help="the run that made the curves, printed under the plot")
    parser.add_argument("--reference-ns", type=float, default=300.0, help="moment of the settled frequency")
    parser.add_argument("--tolerance-mhz", type=float, default=0.5, help="settled band drawn around zero")
    parser.add_argument("-o", "--output", default="doc/settle.png")
    options = parser.parse_args(arguments)
    plt = pyplot()

    figure, axes = plt.subplots(figsize=(8, 3.2), dpi=100)
    for run in options.runs:
        corner, _, path = run.partition("=")
        try:
            moments, frequencies = read_curve(path)
        except ValueError as error:
            sys.exit(f"plot_settle: {error}")
        settled = frequencies[np.argmin(np.abs(moments - options.reference_ns))]
        axes.plot(moments, (frequencies - settled) * 1e3, linewidth=0.8, label=f"{corner} ({settled:.4f} GHz)")

    # A scale that turns logarithmic past 1 MHz keeps the early excursion of tens
    # of MHz and the settled band readable on one axis.
    axes.set_yscale("symlog", linthresh=1.0)
    for level in (-options.tolerance_mhz, options.tolerance_mhz):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(options.reference_ns, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time after EN (ns)")
    axes.set_ylabel("f - f(settled) (MHz)")
    axes.legend(fontsize=8, loc="upper right")
    figure.text(0.01, 0.01, f"settle bench, {options.source}", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
