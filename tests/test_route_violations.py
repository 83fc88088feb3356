# ==============================================================================
# test_route_violations.py : tests of the flow's route violation count
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "route_violations.tcl"

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")


def violation(kind, net, x):
    return (f"violation type: {kind}\n\tsrcs: net:{net}\n"
            f"\tbbox = ({x:.4f}, 10.0000) - ({x + 0.2:.4f}, 10.2000) on Layer Metal2\n")


def antenna(net):
    return (f"Net: {net}\n  Pin:   u1/A (sg13g2_inv_1)\n    Layer: Metal2\n"
            "      Partial area ratio:  450.00\n      Required ratio:  400.00 (Gate area) VIOLATED\n\n")


def route_log(totals, antennas):
    """Router log with one total per pass and the final antenna check."""
    lines = ["[INFO DRT-0194] Start detail routing."]
    for number, total in enumerate(totals):
        lines.append(f"[INFO DRT-0195] Start {number}th optimization iteration.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {total}.")
    lines += ["[INFO DRT-0180] Post processing.",
              f"[INFO ANT-0002] Found {antennas} net violations.",
              f"[INFO ANT-0001] Found {antennas} pin violations."]
    return "\n".join(lines) + "\n"


def write_run(folder, drc, antennas, log):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if antennas is not None:
        (reports / "drt_antennas.log").write_text(antennas)
    if log is not None:
        (logs / "5_2_route.log").write_text(log)
    return reports, logs


def run(reports, logs):
    return subprocess.run(["tclsh", str(SCRIPT), str(reports), str(logs)],
                          capture_output=True, text=True, check=False)


def test_clean_route_counts_zero(tmp_path):
    result = run(*write_run(tmp_path, "", "", route_log([424, 162, 0], 0)))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "route_violations = 0\n"


def test_violations_and_antennas_add_up(tmp_path):
    drc = "".join(violation(kind, f"n{x}", x) for x, kind in
                  enumerate(["Short", "Metal Spacing", "Short"]))
    antennas = antenna("gate") + antenna("edges\\[3\\]")
    result = run(*write_run(tmp_path, drc, antennas, route_log([424, 3], 2)))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "route_violations = 5\n"


def test_the_last_pass_is_the_total(tmp_path):
    # One violation in the report agrees with passes of 3 then 1, never 1 then 3
    for name, totals, passes in (("falling", [3, 1], True), ("rising", [1, 3], False)):
        folder = tmp_path / name
        folder.mkdir()
        result = run(*write_run(folder, violation("Short", "n1", 1.0), "", route_log(totals, 0)))
        assert (result.returncode == 0) is passes, result.stderr
        assert ("route_violations = 1" in result.stdout) is passes


def test_report_and_log_that_disagree_fail(tmp_path):
    drc = violation("Short", "n1", 1.0) + violation("Short", "n2", 2.0)
    result = run(*write_run(tmp_path, drc, "", route_log([3], 0)))
    assert result.returncode != 0
    assert "lists 2 violations, the route log 3" in result.stderr


def test_antennas_that_disagree_fail(tmp_path):
    result = run(*write_run(tmp_path, "", antenna("gate"), route_log([0], 2)))
    assert result.returncode != 0
    assert "lists 1 nets, the route log 2" in result.stderr


@pytest.mark.parametrize("missing", ["drc", "antennas", "log"])
def test_missing_input_fails(tmp_path, missing):
    files = {"drc": "", "antennas": "", "log": route_log([0], 0)}
    files[missing] = None
    result = run(*write_run(tmp_path, files["drc"], files["antennas"], files["log"]))
    assert result.returncode != 0
    assert "missing report" in result.stderr
    assert "route_violations" not in result.stdout


def test_log_without_totals_fails(tmp_path):
    result = run(*write_run(tmp_path, "", "", "detailed_route ran\nsegmentation fault\n"))
    assert result.returncode != 0
    assert "gives no violation total" in result.stderr


def test_garbled_report_fails(tmp_path):
    # A format the count does not know reads as no violation, against the router's 2
    drc = "VIOLATION Short n1\nVIOLATION Short n2\n"
    result = run(*write_run(tmp_path, drc, "", route_log([2], 0)))
    assert result.returncode != 0
    assert "route_violations" not in result.stdout
