# ==============================================================================
# test_tail_sense.py : the transient bench's tail copy matches the tail
# ==============================================================================
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def sizes(text):
    return {key: re.search(rf"\b{key}=(\S+)", text).group(1) for key in ("w", "l", "ng")}


def test_tail_copy_has_the_tail_size():
    schematic = (ROOT / "xschem" / "osc_tail.sch").read_text()
    tail = re.search(r"\{name=MTAIL [^}]*\}", schematic).group(0)
    bench = (ROOT / "benches" / "tran.sp").read_text()
    copy = re.search(r"^xtailc .*$", bench, re.M).group(0)
    assert sizes(copy) == sizes(tail)
