#!/usr/bin/env python3
# ==============================================================================
# check_floating_nets.py : refuses extracted nets with no DC path
# ==============================================================================
"""Refuse an extracted netlist that holds a net with no DC path.

A net floats when it is not a port of its subcircuit and every terminal on it
is a capacitor terminal, a MOS gate, or a terminal of a shorted dummy (a MOS
with gate, drain and source on that one net). ngspice then finds a singular
matrix at some corners and mismatch samples.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS        = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAPACITOR_MODELS  = {"cap_cmim"}
CONDUCTING_MODELS = {"rppd", "rhigh", "rsil"}
GROUND            = "0"
INLINE_COMMENT    = re.compile(r"\s[$;].*$")


class NetlistError(Exception):
    """The netlist cannot be read."""


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.terminals = {}
        self.spelling = {}

    # Nets are keyed in lower case, because ngspice joins names that differ
    # in case alone.
    def add(self, net, element, role, conducts):
        key = net.lower()
        self.spelling.setdefault(key, net)
        self.terminals.setdefault(key, []).append((element, role, conducts))


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Cards with their continuations joined and comments dropped, each with its first line number."""
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = INLINE_COMMENT.sub("", line).strip()
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"line {number}: continuation with no card before it")
            cards[-1][1] += " " + line[1:].strip()
            continue
        cards.append([number, line])
    return cards


def split_card(words):
    """Node and model words of an instance card, with its parameters left out."""
    return [word for word in words[1:] if "=" not in word]


def add_mos(subcircuit, name, nodes, number):
    if len(nodes) != 4:
        raise NetlistError(f"line {number}: {name} has {len(nodes)} nodes, a MOS has 4")
    drain, gate, source, bulk = nodes
    dummy = drain.lower() == gate.lower() == source.lower()
    for net, role in zip(nodes, ("drain", "gate", "source", "bulk")):
        shorted = dummy and net.lower() == gate.lower()
        subcircuit.add(net, name, "shorted dummy" if shorted else role, not (shorted or role == "gate"))


def add_element(subcircuit, words, number):
    name = words[0]
    kind = name[0].lower()
    fields = split_card(words)
    if kind in "cr":
        if len(fields) < 2:
            raise NetlistError(f"line {number}: {name} has fewer than two nodes")
        for net in fields[:2]:
            subcircuit.add(net, name, "resistor" if kind == "r" else "capacitor", kind == "r")
        return
    if kind == "x":
        nodes, model = fields[:-1], fields[-1].lower() if fields else ""
    elif kind == "m":
        nodes, model = fields[:4], fields[4].lower() if len(fields) > 4 else ""
    else:
        raise NetlistError(f"line {number}: element {name} is of no kind an extraction holds")
    if model in MOS_MODELS:
        add_mos(subcircuit, name, nodes, number)
    elif model in CAPACITOR_MODELS and len(nodes) == 2:
        for net in nodes:
            subcircuit.add(net, name, "capacitor", False)
    elif model in CONDUCTING_MODELS and nodes:
        for net in nodes:
            subcircuit.add(net, name, model, True)
    else:
        raise NetlistError(f"line {number}: {name} is a device the check does not know ({model or 'no model'}, "
                           f"{len(nodes)} nodes)")


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read: {error}") from None
    subcircuits, current = [], None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt with no name")
            current = Subcircuit(words[1], {word.lower() for word in words[2:] if "=" not in word})
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            if not current.terminals:
                raise NetlistError(f"line {number}: {current.name} holds no element")
            subcircuits.append(current)
            current = None
        elif keyword == ".end":
            break
        elif keyword == ".param" and current is None:
            continue
        elif current is None:
            raise NetlistError(f"line {number}: '{words[0]}' outside a subcircuit")
        else:
            add_element(current, words, number)
    if current is not None:
        raise NetlistError(f"{current.name} has no .ends")
    if not subcircuits:
        raise NetlistError("holds no subcircuit")
    return subcircuits


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
def floating_nets(subcircuit):
    """Nets with no DC path, each with the terminals on it."""
    found = []
    for key, terminals in subcircuit.terminals.items():
        if key in subcircuit.ports or key == GROUND:
            continue
        if not any(conducts for _, _, conducts in terminals):
            found.append((subcircuit.spelling[key], terminals))
    return sorted(found)


def describe(terminals):
    roles = {}
    for element, role, _ in terminals:
        if role != "capacitor" and role not in roles.setdefault(element, []):
            roles[element].append(role)
    devices = [f"{element} ({' and '.join(names)})" for element, names in roles.items() if names]
    capacitors = sum(1 for _, role, _ in terminals if role == "capacitor")
    if capacitors:
        devices.append(f"{capacitors} capacitor terminal{'s' if capacitors > 1 else ''}")
    return ", ".join(devices)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    options = parser.parse_args(arguments)
    try:
        subcircuits = read_netlist(options.netlist)
    except NetlistError as error:
        print(f"check_floating_nets: {options.netlist}: {error}", file=sys.stderr)
        return 2

    count = 0
    for subcircuit in subcircuits:
        for net, terminals in floating_nets(subcircuit):
            print(f"check_floating_nets: {options.netlist}: {subcircuit.name}: net {net} has no DC path: "
                  f"{describe(terminals)}", file=sys.stderr)
            count += 1
    if count:
        print(f"check_floating_nets: {options.netlist}: {count} floating net{'s' if count > 1 else ''}, "
              "tie each to a rail", file=sys.stderr)
        return 1

    nets = sum(len(subcircuit.terminals) for subcircuit in subcircuits)
    print(f"check_floating_nets: {options.netlist}: no floating net among {nets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
