#!/usr/bin/env python3
# ==============================================================================
# mismatch_table.py : writes doc/mismatch.rst from a mismatch run
# ==============================================================================
"""Write the table of code steps under mismatch at the slow and fast corners.

Reads the run folder of `signoff sim` of the ac bench with mismatch samples.
A run counts when its log printed max_step_mhz and min_step_mhz and sign-off
kept its values in spec/values.csv. Every other run is listed as failed.
"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

RULE    = "=" * 72
FIGURES = ("max_step_mhz", "min_step_mhz")
FIGURE  = re.compile(r"^\s*(max_step_mhz|min_step_mhz)\s*=\s*(\S+)\s*$", re.MULTILINE)
TROUBLE = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:).*$|"
                     r"^.*(?:singular matrix|Timestep too small|simulation\(s\) aborted).*$", re.MULTILINE)


class TableError(Exception):
    """The run cannot be tabled."""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load_config(path):
    """Corners, cells with their views, and the limits of the sampled rows by figure."""
    corners, drawn, limits, seen = {}, {}, {}, set()

    def visit(file):
        if file in seen:
            return
        seen.add(file)
        try:
            data = tomllib.loads(Path(file).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {file}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            visit(name)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        library = data.get("library", {})
        for cell in library.get("cells", []):
            drawn.setdefault(cell, bool(library.get("layout")))
        for cell in data.get("cell", []):
            if "layout" in cell:
                drawn[cell["name"]] = bool(cell["layout"])
        for spec in data.get("spec", []):
            figure = spec.get("figure", "").removeprefix("ac.")
            if figure in FIGURES and spec.get("samples"):
                limits[figure] = {"row": spec["name"], "min": spec.get("min"), "max": spec.get("max"),
                                  "unit": spec.get("unit", "")}

    visit(path)
    return corners, drawn, limits


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def kept_runs(path):
    """Where-names of the runs whose values sign-off kept, or None when it wrote no table."""
    if not path.exists():
        return None
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no row, where and value columns")
            return {record["where"] for record in reader}
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None


def read_run(folder, where, kept):
    """Figures of one run, or the reason it has none.

    Sign-off decides whether a run counts. The log's error lines only explain
    a run that printed no figure or that sign-off voided.
    """
    log = folder / "run.log"
    if not log.exists():
        return None, "not run, no log"
    text = log.read_text(errors="replace")
    causes = list(dict.fromkeys(line.strip()[:160] for line in TROUBLE.findall(text)))[:2]
    figures = {}
    for name, word in FIGURE.findall(text):
        try:
            figures[name] = float(word)
        except ValueError:
            pass
    if missing := [name for name in FIGURES if name not in figures]:
        return None, "; ".join(causes or [f"printed no {' or '.join(missing)}"])
    if kept is None:
        return None, "not judged, sign-off wrote no spec/values.csv"
    if where not in kept:
        return None, "; ".join(["voided by sign-off", *causes])
    return figures, ""


def read_runs(run, corners, samples):
    """Figures by corner and sample (0 for the run without mismatch), and the failed runs."""
    kept = kept_runs(run / "spec" / "values.csv")
    figures, failed = {}, []
    for corner in corners:
        for sample in range(samples + 1):
            where = corner if sample == 0 else f"{corner} sample {sample}"
            folder = run / "spec" / "ac" / re.sub(r"[^\w.+-]", "_", where)
            found, reason = read_run(folder, where, kept)
            if found:
                figures[corner, sample] = found
            else:
                failed.append((corner, sample, reason, folder / "run.log"))
    return figures, failed


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def meets(value, limit):
    return (limit["min"] is None or value >= limit["min"]) and (limit["max"] is None or value <= limit["max"])


def limit_text(limit):
    parts = []
    if limit["min"] is not None:
        parts.append(f"at least {limit['min']:g}")
    if limit["max"] is not None:
        parts.append(f"at most {limit['max']:g}")
    return " and ".join(parts) + (f" {limit['unit']}" if limit["unit"] else "")


def cell(figures, corner, sample, name, limits):
    if (corner, sample) not in figures:
        return "failed"
    value = figures[corner, sample][name]
    limit = limits.get(name)
    return f"{value:.4g}" + ("" if limit is None or meets(value, limit) else " MISSED")


def sample_name(sample):
    return "none" if sample == 0 else str(sample)


def table(figures, failed, corners, drawn, limits, samples, source):
    names = list(corners)
    extracted = sorted(name for name, has_layout in drawn.items() if has_layout)
    schematic = sorted(name for name, has_layout in drawn.items() if not has_layout)
    lines = [".. This file is generated by tools/mismatch_table.py, run by make mismatch. Do not edit it.", "",
             RULE, "PASWO code steps under mismatch", RULE, "",
             f"This file is generated by tools/mismatch_table.py from {source}. The ``ac`` bench ran at each corner "
             f"without mismatch and with {samples} mismatch samples of sign-off's fixed seeds. "
             + (f"{', '.join(extracted)} is simulated from its extracted layout and "
                f"{', '.join(schematic) or 'no other cell'} from schematics." if extracted else ""), ""]
    lines += ["The corners are given below.", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Process", "     - Supply", "     - Temperature", "     - Passives"]
    for name in names:
        corner = corners[name]
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']:g} V",
                  f"     - {corner['temp']:g} C", f"     - {corner.get('cap', 'typical')}"]

    # worst of each corner
    limit_words = [f"``{limit['row']}`` ({limit_text(limit)})" for limit in limits.values()]
    lines += ["", "The largest code step (max_step_mhz) and the smallest (min_step_mhz) of each run are in MHz. "
              "The worst of a corner is taken over its mismatch samples"
              + (f", and MISSED marks a value outside the row {' or '.join(limit_words)}." if limit_words else "."), ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Samples with figures", "     - Largest max_step_mhz", "     - Sample",
              "     - Smallest min_step_mhz", "     - Sample", "     - max_step_mhz without mismatch",
              "     - min_step_mhz without mismatch"]
    for name in names:
        sampled = [sample for sample in range(1, samples + 1) if (name, sample) in figures]
        lines += [f"   * - {name}", f"     - {len(sampled)} of {samples}"]
        for figure, pick in (("max_step_mhz", max), ("min_step_mhz", min)):
            if sampled:
                worst = pick(sampled, key=lambda sample: figures[name, sample][figure])
                lines += [f"     - {cell(figures, name, worst, figure, limits)}", f"     - {worst}"]
            else:
                lines += ["     - none", "     - none"]
        lines += [f"     - {cell(figures, name, 0, figure, {})}" for figure in FIGURES]

    # every sample
    lines += ["", "Each run is given below, sample none being the run without mismatch.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Sample"]
    lines += [f"     - {name} {figure}" for name in names for figure in FIGURES]
    for sample in range(samples + 1):
        lines.append(f"   * - {sample_name(sample)}")
        lines += [f"     - {cell(figures, name, sample, figure, limits if sample else {})}"
                  for name in names for figure in FIGURES]

    # failed runs
    lines += ["", "Failed runs", "-----------", ""]
    if not failed:
        lines.append("Every run printed both figures and sign-off kept them.")
    else:
        lines += [f"{len(failed)} of {len(names) * (samples + 1)} runs gave no figures. A reason quotes the first "
                  "error lines of the run's log where it holds any.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Corner", "     - Sample", "     - Reason", "     - Log"]
        for corner, sample, reason, log in failed:
            lines += [f"   * - {corner}", f"     - {sample_name(sample)}", f"     - {reason}", f"     - ``{log}``"]
    return "\n".join(lines) + "\n"


def describe_run(table):
    """The commit of the run and whether the tree held changes other than the table."""
    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    state = "a clean tree" if not git("status", "--porcelain", "--", ".", f":(exclude){table}") \
        else "a tree with uncommitted changes"
    return f"the run of `make mismatch` on commit {commit} from {state}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", default="signoff/paswo.toml")
    parser.add_argument("--run", default="build/mismatch", help="the --out folder of signoff sim")
    parser.add_argument("--corners", default="slow,fast")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", default="doc/mismatch.rst")
    parser.add_argument("--source", help="words naming the run (default: make mismatch on the current commit)")
    options = parser.parse_args(arguments)
    source = options.source or describe_run(options.out)
    try:
        corners, drawn, limits = load_config(options.config)
        wanted = options.corners.split(",")
        if unknown := [name for name in wanted if name not in corners]:
            raise TableError(f"{options.config} has no corner {', '.join(unknown)}")
        if options.samples < 1:
            raise TableError("--samples must be 1 or more")
        figures, failed = read_runs(Path(options.run), wanted, options.samples)
    except TableError as error:
        print(f"mismatch_table: {error}", file=sys.stderr)
        return 1

    Path(options.out).write_text(table(figures, failed, {name: corners[name] for name in wanted}, drawn, limits,
                                       options.samples, source))
    for corner, sample, reason, log in failed:
        name = f"{corner} sample {sample}" if sample else f"{corner} without mismatch"
        print(f"mismatch_table: {name} failed: {reason} ({log})", file=sys.stderr)
    missed = [value for (corner, sample), found in figures.items() if sample
              for name, value in found.items() if name in limits and not meets(value, limits[name])]
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
