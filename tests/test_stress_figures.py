# ==============================================================================
# test_stress_figures.py : tests of the device stress bench figures
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stress  # noqa: E402
from whole_steps import BenchError  # noqa: E402

NETLIST = ROOT / "tests/cases/stress_netlist.spice"
STEP_S = 5e-12
PERIOD_S = 1e-9
STATES = [("code 0 calibration state", 10e-9, 20e-9), ("code 0 use state", 25e-9, 35e-9)]
EDGE_S = 50e-9
SPAN_S = 40e-9

GROUPS = {
    "xdut.xcore.x1": "pair", "xdut.xcore.x2": "pair",
    "xdut.xcore.x3": "tail", "xdut.xcore.x4": "tail",
    "xdut.xcore.x5": "dummy",
    "xdut.xcore.x8": "bank_switch", "xdut.xcore.xu1.xmsw": "bank_switch",
    "xdut.xcore.x9": "bank_bias", "xdut.xcore.x10": "bank_bias", "xdut.xcore.xmup": "bank_bias",
    "xdut.xbuf.xm1": "buffer", "xdut.xbuf.xm2": "buffer", "xdut.xbuf.xmt": "buffer",
    "xdut.xconv.xmp": "divider", "xdut.xconv.xmn": "divider",
    "xmix.xmp": "mixer", "xmix.xmn": "mixer",
}


# ------------------------------------------------------------------------------
# Made-up circuit and waveforms
# ------------------------------------------------------------------------------
def circuit():
    devices, plates = stress.flatten(*stress.read_netlist(NETLIST))
    units = stress.unit_nets(plates)
    return devices, {device.name: stress.classify(device, units) for device in devices}


def waveforms(unit_swing=None):
    """Tank at 1.2 V +- 0.8 V, bit 0 off with its nodes swinging about VDD, bit 1 on."""
    time = np.arange(0, 100e-9 + STEP_S / 2, STEP_S)
    wave = np.sin(2 * math.pi * time / PERIOD_S)
    swing = np.full_like(time, 0.55) if unit_swing is None else unit_swing(time)
    flat = {"vdd": 1.2, "vss": 0.0, "iref": 0.6, "en": 1.2, "code0": 0.0, "code1": 1.2, "mixcm": 0.6,
            "div4": 0.0, "xdut.xcore.tail": 0.3, "xdut.xcore.xtail.source": 0.1,
            "xdut.xcore.pair_0/pair-1.g": 0.2, "xdut.xcore.a1": 0.0, "xdut.xcore.b1": 0.0,
            "xdut.bufp": 0.9, "xdut.bufn": 0.9, "xdut.xbuf.net1": 0.4}
    table = {"time": time, "lop": 1.2 + 0.8 * wave, "lon": 1.2 - 0.8 * wave,
             "xdut.xcore.r1c1/ca.c2": 1.2 + swing * wave, "xdut.xcore.r1c1/cb.c2": 1.2 - 0.5 * wave}
    table.update({net: np.full_like(time, value) for net, value in flat.items()})
    return table


def write_raw(path, table):
    names = list(table)
    lines = ["Title: made-up record", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    rows = np.column_stack([table[name] for name in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + rows.tobytes())


def figures(table):
    devices, groups = circuit()
    printed, notes, records = stress.judge(devices, groups, table, STATES, EDGE_S, SPAN_S)
    return {name: value for name, value, _ in printed}, notes


# ------------------------------------------------------------------------------
# Netlist and groups
# ------------------------------------------------------------------------------
def test_every_mos_of_the_ip_and_the_mixer_is_read_with_ngspice_net_names():
    devices, groups = circuit()
    assert groups == GROUPS
    nets = {device.name: device.nets for device in devices}
    assert nets["xdut.xcore.x8"] == {"d": "xdut.xcore.r1c1/cb.c2", "g": "code0", "s": "xdut.xcore.r1c1/ca.c2",
                                     "b": "vss"}
    assert nets["xdut.xcore.xu1.xmsw"] == {"d": "xdut.xcore.a1", "g": "code1", "s": "xdut.xcore.b1", "b": "vss"}
    assert nets["xdut.xbuf.xmt"]["s"] == "0"
    assert nets["xdut.xconv.xmp"]["g"] == "xdut.bufp"


def test_unit_nodes_are_the_inner_plates_of_the_bank():
    _, plates = stress.flatten(*stress.read_netlist(NETLIST))
    assert stress.unit_nets(plates) == {"xdut.xcore.r1c1/ca.c2", "xdut.xcore.r1c1/cb.c2",
                                        "xdut.xcore.a1", "xdut.xcore.b1"}


def test_saves_use_the_v_form_for_any_net_name():
    lines = stress.save_lines(["xdut.xcore.r1c1/ca.c2", "xdut.xcore.pair_0/pair-1.g", "lop"], per_line=2)
    assert lines == [".save v(lop) v(xdut.xcore.pair_0/pair-1.g)", ".save v(xdut.xcore.r1c1/ca.c2)"]


def test_a_deck_without_the_ip_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("no ip\n" + "\n".join(NETLIST.read_text().splitlines()[1:]).replace("xdut ", "* xdut "))
    with pytest.raises(BenchError, match="paswo"):
        stress.flatten(*stress.read_netlist(deck))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_figures_of_the_made_up_ip():
    printed, notes = figures(waveforms())
    expected = {"device_stress_v": 1.75, "junction_forward_v": 0.55, "stress_pair_v": 1.7, "stress_tail_v": 1.2,
                "stress_bank_switch_v": 1.75, "stress_bank_bias_v": 1.75, "stress_buffer_v": 1.6,
                "stress_mixer_v": 1.4, "stress_divider_v": 1.2, "stress_dummy_v": 0.0,
                "turnoff_forward_v": 0.55, "turnoff_forward_ns": 40.0, "devices_judged": 17}
    assert printed == pytest.approx(expected, abs=1e-6)
    assert any(note.startswith("junction_forward_v: 0.5500 V, drain junction of xdut.xcore.x9") for note in notes)
    assert any(note.startswith("stress_bank_switch_v: 1.7500 V, gate to source of xdut.xcore.x8") for note in notes)
    assert any("still forward biased" in note for note in notes)


def test_largest_magnitude_wins_whatever_its_sign():
    device = stress.Device("x1", "sg13_lv_nmos", {"d": "d", "g": "g", "s": "s", "b": "b"}, {}, ())
    time = np.linspace(0, 1e-9, 101)
    table = {"time": time, "d": np.full_like(time, 1.6), "g": np.zeros_like(time), "s": np.full_like(time, -1.0),
             "b": np.full_like(time, -1.1)}
    stress_extreme, forward = stress.device_extremes(device, table, 0, 1e-9, "test")
    assert (stress_extreme.value, stress_extreme.between) == (pytest.approx(2.6), "drain to source")
    table["s"] = np.full_like(time, 1.0)
    stress_extreme, forward = stress.device_extremes(device, table, 0, 1e-9, "test")
    assert (stress_extreme.value, stress_extreme.between) == (pytest.approx(1.6), "gate to drain")
    assert forward.value == pytest.approx(-2.1) and forward.between == "source junction"


def test_forward_bias_that_ends_is_timed_to_its_last_crossing():
    table = waveforms(lambda time: np.where(time < 60e-9, 0.55, 0.2))
    devices, _ = circuit()
    duration, lasting = stress.forward_time(devices, table, EDGE_S, SPAN_S)
    last = 59e-9 + (math.pi - math.asin(0.3 / 0.55)) / (2 * math.pi) * PERIOD_S
    assert not lasting and duration == pytest.approx(last - EDGE_S, abs=STEP_S)


def test_tank_common_mode_and_peak():
    common, peak = stress.tank_figures(waveforms(), 25e-9, 35e-9)
    assert common == pytest.approx(1.2, abs=1e-9) and peak == pytest.approx(2.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------
def test_a_missing_net_fails():
    table = waveforms()
    del table["xdut.xcore.r1c1/cb.c2"]
    with pytest.raises(BenchError, match="r1c1/cb.c2"):
        figures(table)


def test_raw_file_round_trip_and_garbled_files_fail(tmp_path):
    table = waveforms()
    nets = [name for name in table if name != "time"]
    path = tmp_path / "stress.raw"
    write_raw(path, table)
    read = stress.read_raw(path, nets)
    assert np.array_equal(read["xdut.xcore.r1c1/ca.c2"], table["xdut.xcore.r1c1/ca.c2"])

    with pytest.raises(BenchError, match="lacks 1 nets"):
        stress.read_raw(path, nets + ["xdut.xcore.nowhere"])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(BenchError, match="holds"):
        stress.read_raw(path, nets)
    path.write_text("Title: made-up record\nNo. Variables: 2\n")
    with pytest.raises(BenchError, match="no binary raw file"):
        stress.read_raw(path, nets)
