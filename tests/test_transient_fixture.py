# ==============================================================================
# test_transient_fixture.py : transient benches share one clean fixture
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("tran", "codestep", "model_tran", "whole", "startup", "settle", "stress")
IP_NETS = {"lop", "lon", "en", "div_en", "iref", "div4"} | {f"code{bit}" for bit in range(7)}
# Fixture elements allowed on the IP's nets: the IP, its rated loads, the
# kit drivers, the bias source and the kick, which carries current only
# while the bench's EN drive rises
FIXTURE_ON_IP = {"xdut", "xmix", "xflop", "xben", "xbdiv", "iref", "bkick"} | {f"xb{bit}" for bit in range(7)}


def elements(path):
    """Element lines outside .control, continuation lines joined, as (name, nodes)."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines()[1:]:
        stripped = line.strip()
        if stripped.lower().startswith(".control"):
            inside = True
        elif stripped.lower().startswith(".endc"):
            inside = False
        elif inside or not stripped or stripped.startswith("*"):
            continue
        elif stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    result = []
    for line in lines:
        if line.startswith("."):
            continue
        words = re.split(r"\s+", re.sub(r"\[|\]", " ", line))
        result.append((words[0].lower(), {word.lower() for word in words[1:]}))
    return result


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_includes_the_fixture_and_touches_no_ip_net(bench):
    deck = ROOT / "benches" / f"{bench}.sp"
    assert re.search(r"^\.include\s+chain\.spice\s*$", deck.read_text(), re.M)
    for name, nodes in elements(deck):
        if name.startswith("b"):
            nodes = set(re.findall(r"v\(([\w.]+)\)", " ".join(nodes))) | nodes
        touched = {node for node in nodes if node in IP_NETS}
        # The tail sense and the logic's input bridge read the IP and load nothing
        assert not touched or name in ("btailg", "btaild", "abin"), f"{bench}.sp: {name} sits on {sorted(touched)}"


def test_fixture_puts_only_the_ip_loads_and_the_kick_on_the_ip():
    for name, nodes in elements(ROOT / "benches" / "chain.spice"):
        if nodes & IP_NETS:
            assert name in FIXTURE_ON_IP, f"chain.spice: {name} sits on {sorted(nodes & IP_NETS)}"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_kick_moves_its_charge_and_then_nothing(tmp_path):
    kick = next(line for line in (ROOT / "benches" / "chain.spice").read_text().splitlines()
                if line.startswith("bkick"))
    (tmp_path / "kick.sp").write_text(f"""kick into a capacitor
.param vdd=1.2
.param kick=2f
ven en_s 0 pwl(0 0 2n 0 2.1n {{vdd}})
ren en_s en_in 100
cin en_in 0 5f
{kick}
ctank lop lon 1p
rlop lop 0 1e12
rlon lon 0 1e12
.control
set num_threads=1
tran 1p 6n 0 5p
let charge = (v(lop) - v(lon))*1p
meas tran at_3ns find charge at=3n
meas tran at_6ns find charge at=6n
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    at_3 = float(re.search(r"^at_3ns\s*=\s*(\S+)", out, re.M).group(1))
    at_6 = float(re.search(r"^at_6ns\s*=\s*(\S+)", out, re.M).group(1))
    assert at_3 == pytest.approx(2e-15, rel=0.01)
    assert at_6 == pytest.approx(at_3, rel=1e-4)
