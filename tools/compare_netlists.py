#!/usr/bin/env python3
# ==============================================================================
# compare_netlists.py : leaf schematics against an earlier revision
# ==============================================================================
"""Compare the work tree's leaf schematics with those of a git revision.

netgen treats the terminals of rppd and cap_cmim as interchangeable, so the
device lines are also matched pin by pin under a renaming of inner nets.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RCFILE = ROOT / "xschem" / "xschemrc"


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def netlist(schematic, out_dir):
    out_dir.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "-o", str(out_dir),
         "--tcl", "set top_is_subckt 1; set undo_type memory", str(schematic)],
        cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    spice = out_dir / (schematic.stem + ".spice")
    if result.returncode != 0 or not spice.is_file() or spice.stat().st_size == 0:
        sys.exit(f"error: xschem wrote no netlist for {schematic}\n{result.stderr}")
    return spice


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(text):
    """Return {name: {"ports": [...], "pininfo": str, "elements": [tokens]}}."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*") and not line.startswith("*.PININFO"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": words[2:], "pininfo": "", "elements": []}
            cells[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head == "*.pininfo":
            current["pininfo"] = " ".join(words[1:])
        elif current is not None and not head.startswith("."):
            current["elements"].append(words)
    return cells


def texts(schematic):
    """Every T item of a schematic, whitespace folded."""
    found = re.findall(r"^T \{(.*?)\} \S+ \S+ \S+ \S+ \S+ \S+ \{", schematic, re.M | re.S)
    return {" ".join(text.split()) for text in found}


def split_device(words):
    """Name, nodes, model and sorted parameters of one xschem device line."""
    positional = [word for word in words if "=" not in word]
    parameters = sorted(word for word in words if "=" in word)
    return words[0], positional[1:-1], positional[-1], parameters


# ------------------------------------------------------------------------------
# Comparison of one cell
# ------------------------------------------------------------------------------
def compare_devices(old, new):
    """Differences of the device lines and of the connections, as two lists."""
    line_problems, net_problems = [], []
    if old["ports"] != new["ports"]:
        net_problems.append(f"port order {old['ports']} against {new['ports']}")
    if old["pininfo"] != new["pininfo"]:
        net_problems.append(f"pin directions '{old['pininfo']}' against '{new['pininfo']}'")

    old_devices = {words[0]: split_device(words) for words in old["elements"]}
    new_devices = {words[0]: split_device(words) for words in new["elements"]}
    old_lines = sorted(" ".join([name, model] + params) for name, _, model, params in old_devices.values())
    new_lines = sorted(" ".join([name, model] + params) for name, _, model, params in new_devices.values())
    for line in sorted(set(old_lines) ^ set(new_lines)):
        side = "old" if line in old_lines else "new"
        line_problems.append(f"device line only in {side}: {line}")

    # Pin-by-pin net map, one to one, ports onto themselves
    forward, backward = {}, {}
    ports = set(old["ports"])
    for name, (_, old_nodes, _, _) in old_devices.items():
        if name not in new_devices:
            continue
        new_nodes = new_devices[name][1]
        if len(old_nodes) != len(new_nodes):
            net_problems.append(f"{name}: {len(old_nodes)} pins against {len(new_nodes)}")
            continue
        for index, (a, b) in enumerate(zip(old_nodes, new_nodes)):
            if forward.setdefault(a, b) != b or backward.setdefault(b, a) != a:
                net_problems.append(f"{name} pin {index + 1}: old net {a} meets new net {b}, not one to one")
            if a in ports and a != b:
                net_problems.append(f"{name} pin {index + 1}: port {a} became {b}")
    return line_problems, net_problems


def run_netgen(cell, old_spice, new_spice, work):
    setup = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"
    report = work / f"{cell}.netgen.txt"
    result = subprocess.run(
        ["netgen", "-batch", "lvs", f"{old_spice} {cell}", f"{new_spice} {cell}", str(setup), str(report)],
        cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    text = report.read_text() if report.is_file() else ""
    final = text.split("Final result:")[-1] if "Final result:" in text else ""
    if result.returncode != 0 or not final:
        return f"netgen failed (exit {result.returncode}), no final result in {report}", False
    matched = "Circuits match uniquely." in final and "Property errors were found." not in final
    verdict = " ".join(line.strip() for line in final.splitlines() if "match" in line or "rror" in line)
    return verdict, matched


# ------------------------------------------------------------------------------
# Testbench probes
# ------------------------------------------------------------------------------
def instance_table(cells):
    """{cell: ({instance: subckt}, devices, nets)} for every subcircuit read."""
    table = {}
    for name, cell in cells.items():
        instances, devices, nets = {}, set(), {port.lower() for port in cell["ports"]}
        for words in cell["elements"]:
            element = words[0].lower()
            positional = [word.lower() for word in words if "=" not in word]
            if element.startswith("x"):
                target = positional[-1]
                nodes = positional[1:-1]
                if target in cells:
                    instances[element] = target
                else:
                    devices.add(element)
            else:
                devices.add(element)
                nodes = positional[1:5] if element.startswith(("m", "q")) else positional[1:3]
            nets.update(nodes)
        table[name] = (instances, devices, nets)
    return table


def bench_probes(bench_dir):
    """Yield (bench, top subckt, path) for every hierarchical name in a bench."""
    for bench in sorted(bench_dir.glob("*.sp")):
        text = bench.read_text().lower()
        tops = {}
        for line in logical_lines(text):
            words = [word for word in line.split() if "=" not in word]
            if words and words[0].startswith("x") and len(words) > 2:
                tops[words[0]] = words[-1]
        for match in re.finditer(r"(?<![\w])(x\w*(?:\.[\w#]+)+)", text):
            path = match.group(1).split(".")
            if path[0] in tops:
                yield bench.name, tops[path[0]], path


def resolve(table, top, path):
    if top not in table:
        return "", f"device {path[0]} of the bench"
    cell = top
    for depth, segment in enumerate(path[1:], start=1):
        segment = segment.split("#")[0]
        if cell not in table:
            return None, f"{cell} is not a subcircuit that was read"
        instances, devices, nets = table[cell]
        if segment in instances:
            cell = instances[segment]
        elif segment in devices:
            return cell, f"device {segment}"
        elif segment in nets and depth == len(path) - 1:
            return cell, f"net {segment}"
        else:
            return None, f"{segment} not found in {cell}"
    return cell, "instance"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help="cells to compare (default: every xschem/*.sch)")
    parser.add_argument("--base", default="HEAD",
                        help="git revision of the old schematics (after a commit, the one before it)")
    parser.add_argument("--keep", type=Path, help="folder to keep the netlists and netgen reports in")
    args = parser.parse_args()

    Path(os.environ.get("HOME", "/tmp"), ".xschem").mkdir(parents=True, exist_ok=True)
    os.environ["PDK"] = "ihp-sg13g2"
    cells = args.cells or sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
    work = args.keep or Path(tempfile.mkdtemp(prefix="compare_netlists."))
    old_dir, new_dir = work / "old", work / "new"
    old_dir.mkdir(parents=True, exist_ok=True)

    failed = False
    new_cells = {}
    print(f"{'cell':<15} {'netgen':<8} {'devices':<9} {'nets':<6} {'texts':<6} netgen's final result")
    for cell in cells:
        source = subprocess.run(["git", "show", f"{args.base}:xschem/{cell}.sch"], cwd=ROOT,
                                capture_output=True, text=True)
        if source.returncode != 0:
            sys.exit(f"error: no xschem/{cell}.sch at {args.base}\n{source.stderr}")
        (old_dir / f"{cell}.sch").write_text(source.stdout)
        old_spice = netlist(old_dir / f"{cell}.sch", old_dir)
        new_spice = netlist(ROOT / "xschem" / f"{cell}.sch", new_dir)
        old = read_subckts(old_spice.read_text()).get(cell)
        new = read_subckts(new_spice.read_text()).get(cell)
        if old is None or new is None:
            sys.exit(f"error: no subcircuit {cell} in the netlists of {cell}")
        new_cells[cell] = new

        verdict, matched = run_netgen(cell, old_spice, new_spice, work)
        line_problems, net_problems = compare_devices(old, new)
        lost = texts(source.stdout) - texts((ROOT / "xschem" / f"{cell}.sch").read_text())
        text_problems = [f"text lost: {text}" for text in sorted(lost)]
        print(f"{cell:<15} {'match' if matched else 'FAIL':<8} "
              f"{'DIFFER' if line_problems else 'same':<9} {'DIFFER' if net_problems else 'same':<6} "
              f"{'LOST' if text_problems else 'kept':<6} {verdict}")
        for problem in line_problems + net_problems + text_problems:
            print(f"    {problem}")
        failed |= not matched or bool(line_problems or net_problems or text_problems)

    # Probes, through the hand-written levels and the new leaf netlists
    library = {}
    for spice in sorted((ROOT / "spice").glob("*.spice")):
        library.update(read_subckts(spice.read_text()))
    for schematic in sorted((ROOT / "xschem").glob("*.sch")):
        if schematic.stem not in new_cells:
            spice = netlist(schematic, new_dir)
            new_cells.update(read_subckts(spice.read_text()))
    library.update(new_cells)
    table = instance_table(library)
    print()
    print(f"{'bench':<14} {'probe':<40} result")
    seen = set()
    for bench, top, path in bench_probes(ROOT / "benches"):
        cell, found = resolve(table, top, path)
        key = (bench, ".".join(path))
        if key in seen:
            continue
        seen.add(key)
        if cell is None:
            failed = True
            print(f"{bench:<14} {'.'.join(path):<40} MISSING: {found}")
        elif cell in new_cells or not cell:
            print(f"{bench:<14} {'.'.join(path):<40} {found} in {cell or bench}")
        else:
            print(f"{bench:<14} {'.'.join(path):<40} {found} in {cell} (hand-written level)")

    print()
    print(f"netlists and reports in {work}")
    print("RESULT: " + ("FAIL" if failed else "all cells match"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
