#!/usr/bin/env python3
# ==============================================================================
# stress.py : device voltages and junction bias of every MOS
# ==============================================================================
"""Judges the terminal voltages of every MOS of the IP and the mixer pair.

Runs inside a sign-off command bench: $SIGNOFF_HEADER and $SIGNOFF_NETLIST
hold the corner's models and the blocks, $SIGNOFF_DIR is the run folder.
The devices are read from the simulated netlist itself, so the same code
judges the extracted core and its schematic.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from codestep_periods import held_codes
from model import compose_deck, corner_params
from tran_figures import average, state_windows
from whole_steps import BenchError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/stress.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
CAPACITOR = "cap_cmim"
ROOTS = ("paswo", "mixer_load")
CELL_GROUPS = {"osc_core": "core", "cml_buffer": "buffer", "cml_latch": "divider", "cml_latch_low": "divider",
               "cml2cmos": "divider", "mixer_load": "mixer"}
GROUPS = ("pair", "tail", "bank_switch", "bank_bias", "buffer", "mixer", "divider")
GROUND = ("0", "gnd")
TANK = ("lop", "lon")
CODE_PINS = tuple(f"code{bit}" for bit in range(7))
FIXTURE_NETS = ("sup", "lop", "lon", "en", "div_en") + CODE_PINS

STATE_CODES = (0, 127)
STEP_CODES = (64, 63)
PERIODS = 24
TURNOFF_S = 5e-9
FORWARD_V = 0.3
# About five tank periods, so that a bias which returns on every peak counts
LASTING_S = 2e-9
TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}
PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
@dataclass
class Subcircuit:
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    pins: dict
    cells: tuple


def logical_lines(path, title=False, stack=()):
    """Lines of a netlist with continuations joined and each .include followed."""
    path = Path(path).resolve()
    if path in stack:
        raise BenchError(f"{path} includes itself")
    try:
        raw = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    joined = []
    for line in raw[1:] if title else raw:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        line = re.sub(r"\s(\$|;|//).*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        match = re.match(r"^\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            yield from logical_lines(target if target.is_absolute() else path.parent / target,
                                     stack=stack + (path,))
        else:
            yield line


def positional(words):
    """Words before the first parameter, in lower case."""
    result = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        result.append(word.lower())
    return result


def element(words):
    """Name, nodes and subcircuit of an X line, parameters dropped."""
    names = positional(words)
    if len(names) < 2:
        raise BenchError(f"cannot read the instance '{' '.join(words)}'")
    return names[0], names[1:-1], names[-1]


def read_netlist(path):
    """Subcircuits by name (each definition kept) and the top-level X lines of a deck."""
    subcircuits, top, current, control = {}, [], None, False
    for line in logical_lines(path, title=True):
        words = line.split()
        key = words[0].lower()
        if key == ".control":
            control = True
        elif key == ".endc":
            control = False
        elif control:
            continue
        elif key == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"cannot read '{line}' (nested or nameless subcircuit)")
            current = Subcircuit(positional(words[2:]))
            subcircuits.setdefault(words[1].lower(), []).append(current)
        elif key == ".ends":
            current = None
        elif key.startswith("x"):
            (top if current is None else current.elements).append(element(words))
    return subcircuits, top


def flatten(subcircuits, top, roots=ROOTS):
    """Every MOS and cap_cmim below the root instances of a deck.

    Nets carry ngspice's names: an inner net is prefixed by its instance
    path (xdut.xcore.tail), a port takes the net of the level above. A
    device's pins name the root's port that each terminal reaches, if any.
    """
    devices, plates, found = [], [], set()

    def definition(model):
        definitions = subcircuits.get(model, [])
        if len(definitions) != 1:
            raise BenchError(f"subcircuit {model} is defined {len(definitions)} times")
        return definitions[0]

    def expand(path, nodes, model, cells, pins):
        circuit = definition(model)
        if len(circuit.ports) != len(nodes):
            raise BenchError(f"{path} connects {len(nodes)} nets to the {len(circuit.ports)} ports of {model}")
        if model in cells:
            raise BenchError(f"{path}: {model} contains itself")
        cells = cells + (model,)
        local = dict(zip(circuit.ports, nodes))
        for name, inner, inner_model in circuit.elements:
            child = f"{path}.{name}"
            nets = [local[node] if node in local else "0" if node in GROUND else f"{path}.{node}"
                    for node in inner]
            if inner_model in MOS:
                if len(nets) != 4:
                    raise BenchError(f"{child} has {len(nets)} terminals, not d g s b")
                terminals = dict(zip("dgsb", nets))
                devices.append(Device(child, inner_model, terminals,
                                      {terminal: pins.get(net) for terminal, net in terminals.items()}, cells))
            elif inner_model == CAPACITOR and len(nets) == 2:
                plates.append((tuple(nets), tuple(pins.get(net) for net in nets), cells))
            elif inner_model in subcircuits:
                expand(child, nets, inner_model, cells, pins)

    for name, nodes, model in top:
        if model in roots:
            nodes = ["0" if node in GROUND else node for node in nodes]
            expand(name, nodes, model, (), dict(zip(nodes, definition(model).ports)))
            found.add(model)
    if missing := [root for root in roots if root not in found]:
        raise BenchError(f"the deck instantiates no {', '.join(missing)}")
    if not devices:
        raise BenchError("the deck holds no sg13_lv MOS below its root instances")
    return devices, plates


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
def unit_nets(plates):
    """Bank unit nodes: inner plates of the core's cap_cmim whose other plate is a tank pin."""
    units = set()
    for nets, pins, cells in plates:
        if "osc_core" not in cells:
            continue
        for near, far in ((0, 1), (1, 0)):
            if pins[near] in TANK and pins[far] is None:
                units.add(nets[far])
    return units


def classify(device, units):
    """Group of a device, from its cell and, inside the core, from its nets."""
    group = next((CELL_GROUPS[cell] for cell in device.cells if cell in CELL_GROUPS), "other")
    if group != "core":
        return group
    drain, gate, source = (device.nets[terminal] for terminal in "dgs")
    pins = device.pins
    if drain == gate == source:
        return "dummy"
    if pins["g"] in TANK and (pins["d"] in TANK or pins["s"] in TANK):
        return "pair"
    if drain in units and source in units:
        return "bank_switch"
    if drain in units or source in units or pins["g"] in CODE_PINS:
        return "bank_bias"
    return "tail"


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------
def read_raw(path, nets):
    """Time and the voltages of the named nets from an ngspice binary raw file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is no binary raw file")
    fields, variables, listing = {}, [], False
    for line in data[:marker].decode(errors="replace").splitlines():
        if listing:
            words = line.split()
            if len(words) < 3:
                raise BenchError(f"{path}: cannot read the variable line '{line}'")
            variables.append(re.sub(r"^v\((.*)\)$", r"\1", words[1].lower()))
        elif line.startswith("Variables:"):
            listing = True
        else:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} gives no count of variables and points") from None
    if fields.get("Flags", "").split()[:1] != ["real"] or len(variables) != count or variables[:1] != ["time"]:
        raise BenchError(f"{path} is no real transient record of {count} variables")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != count * points or points < 100:
        raise BenchError(f"{path} holds {body.size} values, not {points} points of {count} variables")
    rows = body.reshape(points, count)
    if missing := [net for net in nets if net not in variables]:
        raise BenchError(f"{path} lacks {len(missing)} nets, first {missing[0]}")
    table = {name: rows[:, variables.index(name)].copy() for name in ["time"] + sorted(nets)}
    if not all(np.all(np.isfinite(values)) for values in table.values()) or np.any(np.diff(table["time"]) <= 0):
        raise BenchError(f"{path} holds non-finite values or time that does not advance")
    return table


def voltage(table, net):
    if net == "0":
        return np.zeros_like(table["time"])
    if net not in table:
        raise BenchError(f"the table has no net {net}")
    return table[net]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
@dataclass
class Extreme:
    value: float
    device: Device
    between: str
    state: str
    time: float


def forward_biases(device, volts):
    """Forward bias of the drain and source junctions, by terminal."""
    sign = 1.0 if MOS[device.model] == "p" else -1.0
    return {terminal: sign * (volts[terminal] - volts["b"]) for terminal in "ds"}


def device_extremes(device, table, first, last, state):
    """Largest |V| between two of d, g, s and largest junction forward bias of one device."""
    time = table["time"]
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"fewer than 10 samples from {first * 1e9:.3f} to {last * 1e9:.3f} ns")
    moments = time[inside]
    volts = {terminal: voltage(table, net)[inside] for terminal, net in device.nets.items()}

    stress = None
    for one, other in PAIRS:
        across = np.abs(volts[one] - volts[other])
        index = int(np.argmax(across))
        if stress is None or across[index] > stress.value:
            stress = Extreme(float(across[index]), device, f"{TERMINALS[one]} to {TERMINALS[other]}", state,
                             float(moments[index]))
    forward = None
    for terminal, bias in forward_biases(device, volts).items():
        index = int(np.argmax(bias))
        if forward is None or bias[index] > forward.value:
            forward = Extreme(float(bias[index]), device, f"{TERMINALS[terminal]} junction", state,
                              float(moments[index]))
    return stress, forward


def forward_time(devices, table, edge, span, limit=FORWARD_V):
    """Time from edge to the last moment that a junction is forward biased by more than limit.

    A junction above the limit within the last LASTING_S of the span counts as
    forward biased for good, and the span itself is returned with True.
    """
    time = table["time"]
    inside = (time >= edge) & (time <= edge + span)
    moments = time[inside]
    trace = np.full(len(moments), -np.inf)
    for device in devices:
        volts = {terminal: voltage(table, net)[inside] for terminal, net in device.nets.items()}
        for bias in forward_biases(device, volts).values():
            trace = np.maximum(trace, bias)
    above = np.nonzero(trace > limit)[0]
    if len(above) == 0:
        return 0.0, False
    last = above[-1]
    if moments[last] >= edge + span - LASTING_S:
        return span, True
    fraction = (trace[last] - limit) / (trace[last] - trace[last + 1])
    return float(moments[last] + fraction * (moments[last + 1] - moments[last]) - edge), False


def describe(name, extreme, unit="V"):
    device = extreme.device
    nets = ", ".join(f"{terminal} {device.nets[terminal]}" for terminal in "dgsb")
    return (f"{name}: {extreme.value:.4f} {unit}, {extreme.between} of {device.name} ({device.model}; {nets}), "
            f"{extreme.state}, {extreme.time * 1e9:.3f} ns")


def judge(devices, groups, table, states, edge, span):
    """Printed figures, notes naming the device of each, and one record per device and state.

    states lists (label, first, last) of the steady-state windows, edge is
    the moment bit 6 turned off and span the time judged after it.
    """
    records, stresses, forwards = [], [], []
    for label, first, last in states:
        for device in devices:
            stress, forward = device_extremes(device, table, first, last, label)
            records.append((device, groups[device.name], stress, forward))
            stresses.append(stress)
            forwards.append(forward)

    # whole IP
    printed = [("devices_judged", len(devices), 0)]
    worst_stress = max(stresses, key=lambda extreme: extreme.value)
    worst_forward = max(forwards, key=lambda extreme: extreme.value)
    printed += [("device_stress_v", worst_stress.value, 4), ("junction_forward_v", worst_forward.value, 4)]
    notes = [describe("device_stress_v", worst_stress), describe("junction_forward_v", worst_forward)]

    # groups
    present = sorted(set(groups.values()) - set(GROUPS))
    for group in GROUPS + tuple(present):
        members = [stress for device, member, stress, _ in records if member == group]
        if not members:
            notes.append(f"stress_{group}_v: no device of this group in the netlist")
            continue
        worst = max(members, key=lambda extreme: extreme.value)
        printed.append((f"stress_{group}_v", worst.value, 4))
        notes.append(describe(f"stress_{group}_v", worst))

    # bit 6 turning off
    if not table["time"][-1] >= edge + span:
        raise BenchError(f"the run ends {(edge + span - table['time'][-1]) * 1e9:.2f} ns before the judged span")
    turnoff = max((device_extremes(device, table, edge, edge + TURNOFF_S, "after bit 6 turned off")[1]
                   for device in devices), key=lambda extreme: extreme.value)
    duration, lasting = forward_time(devices, table, edge, span)
    printed += [("turnoff_forward_v", turnoff.value, 4), ("turnoff_forward_ns", duration * 1e9, 2)]
    notes.append(describe("turnoff_forward_v", turnoff))
    if lasting:
        notes.append(f"turnoff_forward_ns: a junction is still forward biased by more than {FORWARD_V} V "
                     f"{span * 1e9:.0f} ns after bit 6 turned off")
    return printed, notes, records


def tank_figures(table, first, last):
    """Mean common mode and highest node voltage of the tank over one window."""
    time, lop, lon = table["time"], voltage(table, "lop"), voltage(table, "lon")
    inside = (time >= first) & (time <= last)
    return average(time, (lop + lon) / 2, first, last), float(max(lop[inside].max(), lon[inside].max()))


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
def schedule(table, supply, settles):
    """Steady-state windows of codes 0 and 127 and the moment bit 6 turned off."""
    time = table["time"]
    pins = {"time": time, "diff": voltage(table, "lop") - voltage(table, "lon"),
            "enable": voltage(table, "en") / supply, "divider": voltage(table, "div_en") / supply,
            "code": sum((voltage(table, pin) > supply / 2).astype(int) << bit for bit, pin in enumerate(CODE_PINS))}
    held, changes = held_codes(time, pins["code"])
    if tuple(held) != STATE_CODES + STEP_CODES:
        raise BenchError(f"the run holds the codes {held}, not {list(STATE_CODES + STEP_CODES)}")

    before = time <= changes[len(STATE_CODES) - 1]
    states = []
    for code, start, cal, use in state_windows({name: values[before] for name, values in pins.items()},
                                               STATE_CODES, *settles, periods=PERIODS):
        states += [(f"code {code} calibration state", cal.first, cal.last), (f"code {code} use state", use.first, use.last)]

    edge = changes[len(STATE_CODES)]
    if pins["divider"][np.searchsorted(time, edge)] > 0.5:
        raise BenchError("DIV_EN is high when bit 6 turns off")
    return states, edge


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def save_lines(nets, per_line=6):
    """.save cards for the nets, in the v() form that ngspice reads for any net name."""
    ordered = sorted(nets)
    return [".save " + " ".join(f"v({net})" for net in ordered[start:start + per_line])
            for start in range(0, len(ordered), per_line)]


def write_records(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "model", "group", "drain", "gate", "source", "bulk", "state",
                         "stress_v", "stress_between", "forward_v", "forward_at"])
        for device, group, stress, forward in records:
            writer.writerow([device.name, device.model, group] + [device.nets[terminal] for terminal in "dgsb"]
                            + [stress.state, f"{stress.value:.4f}", stress.between, f"{forward.value:.4f}",
                               forward.between])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--enable-settle-ns", type=float, required=True, help="window after EN (the tran bench's)")
    parser.add_argument("--code-settle-ns", type=float, required=True,
                        help="window after a code change, and the span judged after bit 6 turns off")
    parser.add_argument("--use-settle-ns", type=float, required=True, help="window after DIV_EN falls")
    args = parser.parse_args()
    settles = tuple(value * 1e-9 for value in (args.enable_settle_ns, args.code_settle_ns, args.use_settle_ns))

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        includes = [header, os.environ["SIGNOFF_NETLIST"], str(Path(os.environ["PDK_ROOT"]) / STDCELLS)]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench from signoff", file=sys.stderr)
        return 1

    try:
        # devices of the deck as simulated
        params = corner_params(header)
        deck = folder / DECK.name
        deck.write_text(compose_deck(DECK, includes, params))
        devices, plates = flatten(*read_netlist(deck))
        units = unit_nets(plates)
        groups = {device.name: classify(device, units) for device in devices}
        nets = {net for device in devices for net in device.nets.values() if net != "0"} | set(FIXTURE_NETS)

        # run
        deck.write_text(compose_deck(DECK, includes, save_lines(nets) + params))
        log = deck.with_suffix(".log")
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise BenchError(f"ngspice exited {status} on {deck.name}, see {log}")
        raw = folder / "stress.raw"
        table = read_raw(raw, nets)

        supply = average(table["time"], table["sup"], table["time"][0], table["time"][-1])
        if not abs(supply - corner_vdd) < 0.5e-3:
            raise BenchError(f"the run's supply is {supply:.4f} V, the corner's is {corner_vdd:.4f} V")
        states, edge = schedule(table, supply, settles)
        printed, notes, records = judge(devices, groups, table, states, edge, settles[1])
        use_first, use_last = next((first, last) for label, first, last in states if label == "code 0 use state")
        common, peak = tank_figures(table, use_first, use_last)
        write_records(folder / "stress_devices.csv", records)
    except (BenchError, OSError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    # The raw file of every terminal net runs to about 50 MB, and the device
    # table above keeps what the figures were read from.
    raw.unlink()

    # figures
    printed += [("tank_cm_v", common, 4), ("tank_peak_v", peak, 4), ("supply_v", supply, 4)]
    for name, value, digits in printed:
        print(f"{name} = {value:.{digits}f}")
    for label, first, last in states:
        print(f"window: {label}, {first * 1e9:.3f} to {last * 1e9:.3f} ns")
    print(f"window: bit 6 turned off at {edge * 1e9:.3f} ns")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
