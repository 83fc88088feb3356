#!/usr/bin/env python3
# ==============================================================================
# model.py : model parameters per corner, agreement and calibration
# ==============================================================================
"""Fits paswo_osc_model to the transistors of one corner and judges it.

Runs inside a sign-off command bench: $SIGNOFF_HEADER and $SIGNOFF_NETLIST
hold the corner's models and the blocks, $SIGNOFF_DIR is the run folder.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tran_figures import state_windows
from whole_steps import BenchError as TableError, read_table as read_waveform

ROOT = Path(__file__).resolve().parent.parent
INDUCTANCE = 2.0e-9
CODES = 128
BITS = 7
FIT_CODES = (16, 112)
CHECK_CODES = (0, 64, 127)
TRAN_CODES = (0, 16, 64, 112, 127)
STATES = ("cal", "use")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def corner_params(header):
    """The corner's .param lines of the sign-off header, in their order."""
    return [line for line in Path(header).read_text().splitlines()
            if re.match(r"^\.param\s", line, re.IGNORECASE)]


def compose_deck(deck, includes, params):
    """Text of a runnable copy of a project deck.

    The copy keeps the title line, takes the corner's header and blocks first,
    and gets the deck's own relative includes as absolute paths. The corner's
    .param lines follow the body, as sign-off places them after a plain deck,
    because in ngspice the last .param of a name wins over the deck's default.
    """
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {(Path(deck).parent / match.group(1)).resolve()}"
        body.append(line)
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + body + params + [".end"]) + "\n"


def run_deck(deck, folder, includes, params):
    """Writes a runnable copy of a project deck and returns ngspice's log."""
    run = Path(folder) / Path(deck).name
    run.write_text(compose_deck(deck, includes, params))

    log = run.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited {status} on {run.name}, see {log}")
    return text


def read_supply(text, deck, corner_vdd):
    """The supply that a deck printed as 'supply_v = VOLTS', held to the corner's."""
    found = re.findall(r"^supply_v[ \t]*=[ \t]*(\S+)[ \t]*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{deck} printed 'supply_v = number' {len(found)} times")
    try:
        supply = float(found[0])
    except ValueError:
        raise BenchError(f"{deck} printed the supply as '{found[0]}'") from None
    if not abs(supply - corner_vdd) < 0.5e-3:
        raise BenchError(f"{deck} ran at {supply:.4f} V, the corner's supply is {corner_vdd:.4f} V")
    return supply


def transient_table(path, codes, settles):
    """Corrected window frequencies of model_tran.dat, keyed by state and code."""
    try:
        waveform = read_waveform(path, ("time", "diff", "enable", "divider", "code"))
        windows = state_windows(waveform, codes, *settles)
    except TableError as error:
        raise BenchError(f"model_tran.dat: {error}") from None
    table = {}
    for code, start, cal, use in windows:
        table["cal", code] = cal.corrected_hz
        table["use", code] = use.corrected_hz
    return table


def read_table(text, tag, codes):
    """Frequencies printed as 'TAG_STATE[CODE] = HZ', one for each state and code."""
    table = {}
    for match in re.finditer(rf"^{tag}_(\w+)\[(\d+)\]\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        state, code, value = match.group(1), int(match.group(2)), float(match.group(3))
        if state not in STATES or code not in codes:
            raise BenchError(f"unexpected line '{match.group(0)}'")
        if (state, code) in table:
            raise BenchError(f"{tag} {state} {code} printed twice")
        if not value > 0:
            raise BenchError(f"{tag} {state} {code} has no frequency ({value})")
        table[state, code] = value
    missing = [(state, code) for state in STATES for code in codes if (state, code) not in table]
    if missing:
        raise BenchError(f"{tag}: {len(missing)} of {len(STATES) * len(codes)} frequencies missing, first {missing[0]}")
    return table


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def capacitance(frequency):
    return 1.0 / (INDUCTANCE * (2.0 * math.pi * frequency) ** 2)


def tank_hz(fixed, bits, code):
    total = fixed + sum(bits[bit] for bit in range(BITS) if code >> bit & 1)
    return 1.0 / (2.0 * math.pi * math.sqrt(INDUCTANCE * total))


def fit_bank(peaks):
    """Fixed and per-bit capacitance, least squares over every code's peak."""
    codes = sorted(peaks)
    design = np.array([[1.0] + [float(code >> bit & 1) for bit in range(BITS)] for code in codes])
    target = np.array([capacitance(peaks[code]) for code in codes])
    solution = np.linalg.lstsq(design, target, rcond=None)[0]
    fixed, bits = float(solution[0]), [float(value) for value in solution[1:]]
    worst = max(abs(tank_hz(fixed, bits, code) / peaks[code] - 1.0) for code in codes)
    return fixed, bits, worst


def fit_shift(fixed, bits, transient):
    """Large-signal shift d(code) = d_0 + slope * code through the fitting codes."""
    low, high = FIT_CODES
    shift = {code: 1.0 - transient[code] / tank_hz(fixed, bits, code) for code in FIT_CODES}
    slope = (shift[high] - shift[low]) / (high - low)
    return shift[low] - slope * low, slope


def fit_banks(peaks):
    """Fixed and per-bit capacitances of both states, with the bank fit's worst error."""
    parameters = {"inductance": INDUCTANCE}
    quality = {}
    for state in STATES:
        fixed, bits, worst = fit_bank({code: peaks[state, code] for code in range(CODES)})
        if fixed <= 0 or min(bits) <= 0:
            raise BenchError(f"{state}: the bank fit gives a capacitance of zero or less")
        parameters[f"fixed_cap_{state}"] = fixed
        for bit in range(BITS):
            parameters[f"bit_cap_{state} {bit}"] = bits[bit]
        quality[state] = worst
    return parameters, quality


def fit(peaks, transient):
    """Model parameters of both states from ac peaks and transient frequencies."""
    parameters, quality = fit_banks(peaks)
    for state in STATES:
        bits = [parameters[f"bit_cap_{state} {bit}"] for bit in range(BITS)]
        offset, slope = fit_shift(parameters[f"fixed_cap_{state}"], bits,
                                  {code: transient[state, code] for code in FIT_CODES})
        parameters[f"shift_at_0_{state}"] = offset
        parameters[f"shift_slope_{state}"] = slope
    return parameters, quality


def fit_small_signal(peaks):
    """Model parameters from the ac peaks alone, with no large-signal shift."""
    parameters, quality = fit_banks(peaks)
    for state in STATES:
        parameters[f"shift_at_0_{state}"] = 0.0
        parameters[f"shift_slope_{state}"] = 0.0
    return parameters, quality


def write_parameters(parameters, path):
    lines = [f"{name} {value:.9e}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
def agreement(model, transient):
    """Largest |model / transient - 1| in percent, with its state and code."""
    worst = None
    for state in STATES:
        for code in CHECK_CODES:
            if (state, code) not in model or (state, code) not in transient:
                raise BenchError(f"no frequency at {state} {code} to compare")
            error = abs(model[state, code] / transient[state, code] - 1.0) * 100.0
            if worst is None or error > worst[0]:
                worst = (error, state, code)
    return worst


# ------------------------------------------------------------------------------
# Calibration through the RTL
# ------------------------------------------------------------------------------
def run_calibration(folder, parameter_file):
    """Builds the search and the model with Verilator and sweeps the targets.

    Icarus takes about 5 s of CPU for each event at the 640-cycle window,
    Verilator about 0.15 s, so the sweep uses Verilator's timing mode.
    """
    build = Path(folder).resolve() / "calibration"
    compile_command = ["verilator", "--binary", "--timing", "-j", "1", "--Mdir", str(build),
                       "--top-module", "tb_model_calibration", "-o", "calibration",
                       str(ROOT / "rtl/paswo_cal.sv"), str(ROOT / "rtl/paswo_osc_model.sv"),
                       str(ROOT / "benches/tb_model_calibration.sv")]
    log = Path(folder) / "calibration.log"
    with open(log, "w") as out:
        if subprocess.run(compile_command, stdout=out, stderr=subprocess.STDOUT).returncode != 0:
            raise BenchError(f"verilator failed, see {log}")
        if subprocess.run([str(build / "calibration"), f"+paswo_model={parameter_file}"], cwd=folder,
                          stdout=out, stderr=subprocess.STDOUT).returncode != 0:
            raise BenchError(f"the calibration run failed, see {log}")
    text = log.read_text()
    if "calibration finished" not in text:
        raise BenchError(f"the calibration run did not finish, see {log}")
    return text


def read_figure(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"'{name} = number' printed {len(found)} times")
    return float(found[0])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bank-only", action="store_true",
                        help="fit the bank from the ac peaks alone, with no transient, and run the calibration")
    parser.add_argument("--enable-settle-ns", type=float,
                        help="transient calibration window after EN (the tran bench's)")
    parser.add_argument("--code-settle-ns", type=float,
                        help="transient calibration window after a code change (the tran bench's)")
    parser.add_argument("--use-settle-ns", type=float,
                        help="transient use window after DIV_EN falls (the tran bench's)")
    args = parser.parse_args()
    settles = (args.enable_settle_ns, args.code_settle_ns, args.use_settle_ns)
    if args.bank_only and any(value is not None for value in settles):
        parser.error("--bank-only runs no transient, so it takes no settle times")
    if not args.bank_only and any(value is None for value in settles):
        parser.error("the transient windows need --enable-settle-ns, --code-settle-ns and --use-settle-ns")
    settles = None if args.bank_only else tuple(value * 1e-9 for value in settles)

    # signoff's start-up file loads the kit's OSDI models and holds ngspice
    # to one thread, so no .spiceinit is written here
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        includes = [header, os.environ["SIGNOFF_NETLIST"], str(Path(os.environ["PDK_ROOT"]) / STDCELLS)]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        os.environ["SPICE_USERINIT_DIR"]
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench from signoff", file=sys.stderr)
        return 1

    try:
        params = corner_params(header)
        ac_text = run_deck(ROOT / "benches/model_ac.sp", folder, includes, params)
        supply_ac = read_supply(ac_text, "model_ac.sp", corner_vdd)
        peaks = read_table(ac_text, "peak", range(CODES))
        if args.bank_only:
            parameters, quality = fit_small_signal(peaks)
        else:
            tran_text = run_deck(ROOT / "benches/model_tran.sp", folder, includes, params)
            supply_tran = read_supply(tran_text, "model_tran.sp", corner_vdd)
            transient = transient_table(folder / "model_tran.dat", TRAN_CODES, settles)
            parameters, quality = fit(peaks, transient)
        parameter_file = folder / "paswo_model.txt"
        write_parameters(parameters, parameter_file)

        text = run_calibration(folder, parameter_file)
        cal_error = read_figure(text, "cal_error_mhz")
        if not args.bank_only:
            model = {}
            for match in re.finditer(r"^model (cal|use) (\d+) (\S+)\s*$", text, re.MULTILINE):
                model[match.group(1), int(match.group(2))] = float(match.group(3))
            error, worst_state, worst_code = agreement(model, transient)
    except (BenchError, OSError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    # figures
    print(f"supply_ac_v = {supply_ac:.4f}")
    for state in STATES:
        print(f"fixed_cap_{state}_ff = {parameters[f'fixed_cap_{state}'] * 1e15:.3f}")
        print(f"bit0_cap_{state}_ff = {parameters[f'bit_cap_{state} 0'] * 1e15:.4f}")
        print(f"bank_fit_{state}_pct = {quality[state] * 100:.4f}")
    if args.bank_only:
        print(f"cal_error_mhz = {cal_error:.4f}")
        return 0

    print(f"supply_tran_v = {supply_tran:.4f}")
    for state in STATES:
        for code in TRAN_CODES:
            print(f"tran_{state}_code{code}_ghz = {transient[state, code] / 1e9:.6f}")
        for code in CHECK_CODES:
            print(f"model_{state}_code{code}_ghz = {model[state, code] / 1e9:.6f}")
        print(f"shift_{state}_code0_pct = {parameters[f'shift_at_0_{state}'] * 100:.4f}")
        print(f"shift_{state}_code127_pct = "
              f"{(parameters[f'shift_at_0_{state}'] + 127 * parameters[f'shift_slope_{state}']) * 100:.4f}")
    print(f"worst_agreement_at = {worst_code}")
    print(f"worst_agreement_use = {int(worst_state == 'use')}")
    print(f"freq_error_pct = {error:.4f}")
    print(f"cal_error_mhz = {cal_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
