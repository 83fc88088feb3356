# ==============================================================================
# test_model_fit.py : model bench fit, tables and agreement
# ==============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

FIXED = 1.70e-12
UNIT = 7.85e-15
BITS = [UNIT * (1 << bit) for bit in range(7)]


def peaks_of(fixed, bits):
    return {code: model.tank_hz(fixed, bits, code) for code in range(128)}


def table_text(tag, codes, skip=None, value=None):
    lines = []
    for state in model.STATES:
        for code in codes:
            if (state, code) == skip:
                continue
            hertz = value if value is not None and (state, code) == ("cal", codes[0]) else 2.4e9 - code * 1e6
            lines.append(f"{tag}_{state}[{code}] = {hertz}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bank fit
# ------------------------------------------------------------------------------
def test_bank_fit_recovers_known_caps():
    fixed, bits, worst = model.fit_bank(peaks_of(FIXED, BITS))
    assert fixed == pytest.approx(FIXED, rel=1e-6)
    for found, true in zip(bits, BITS):
        assert found == pytest.approx(true, rel=1e-5)
    assert worst < 1e-9


def test_bank_fit_sees_a_tripled_bit3_unit():
    faulty = list(BITS)
    faulty[3] = UNIT * 10
    _, bits, _ = model.fit_bank(peaks_of(FIXED, faulty))
    assert bits[3] == pytest.approx(UNIT * 10, rel=1e-5)
    assert bits[3] / bits[0] == pytest.approx(10, rel=1e-4)


def test_tank_frequency_known_answer():
    # 2 nH with 2 pF resonates at 1 / (2 pi sqrt(4e-21)) = 2.5165 GHz
    assert model.tank_hz(2e-12, [0.0] * 7, 0) == pytest.approx(2.51646e9, rel=1e-5)
    assert model.tank_hz(1e-12, [1e-12] + [0.0] * 6, 1) == pytest.approx(2.51646e9, rel=1e-5)


# ------------------------------------------------------------------------------
# Large-signal shift
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset,slope", [(0.008, 2e-5), (0.004, -3e-5)])
def test_shift_line_through_fitting_codes(offset, slope):
    transient = {code: model.tank_hz(FIXED, BITS, code) * (1 - offset - slope * code) for code in (16, 112)}
    found_offset, found_slope = model.fit_shift(FIXED, BITS, transient)
    assert found_offset == pytest.approx(offset, rel=1e-9)
    assert found_slope == pytest.approx(slope, rel=1e-6)


def test_fit_gives_both_states_and_model_matches_its_own_data():
    offset, slope = 0.006, 1.5e-5
    peaks, transient = {}, {}
    for state, scale in (("cal", 1.0), ("use", 1.0001)):
        for code in range(128):
            peaks[state, code] = model.tank_hz(FIXED, BITS, code) * scale
        for code in model.TRAN_CODES:
            transient[state, code] = peaks[state, code] * (1 - offset - slope * code)
    parameters, quality = model.fit(peaks, transient)
    for state in model.STATES:
        assert parameters[f"shift_at_0_{state}"] == pytest.approx(offset, rel=1e-6)
        assert parameters[f"shift_slope_{state}"] == pytest.approx(slope, rel=1e-4)
        assert quality[state] < 1e-9
    assert parameters["fixed_cap_use"] < parameters["fixed_cap_cal"]


def test_fit_refuses_a_negative_bit():
    bits = list(BITS)
    bits[2] = -UNIT
    peaks = {(state, code): model.tank_hz(FIXED, bits, code) for state in model.STATES for code in range(128)}
    transient = {(state, code): peaks[state, code] for state in model.STATES for code in model.TRAN_CODES}
    with pytest.raises(model.BenchError):
        model.fit(peaks, transient)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
def frequencies(errors):
    transient = {(state, code): 2.4e9 for state in model.STATES for code in model.CHECK_CODES}
    fitted = {key: value * (1 + errors.get(key, 0.0)) for key, value in transient.items()}
    return fitted, transient


@pytest.mark.parametrize("first,second", [(0.001, -0.003), (-0.003, 0.001)])
def test_agreement_takes_the_worst_in_either_order(first, second):
    fitted, transient = frequencies({("cal", 0): first, ("use", 127): second})
    error, state, code = model.agreement(fitted, transient)
    assert error == pytest.approx(0.3, rel=1e-6)
    assert (state, code) == (("use", 127) if second == -0.003 else ("cal", 0))


def test_agreement_fails_on_a_missing_code():
    fitted, transient = frequencies({})
    del fitted["use", 64]
    with pytest.raises(model.BenchError):
        model.agreement(fitted, transient)


# ------------------------------------------------------------------------------
# Tables printed by the decks
# ------------------------------------------------------------------------------
def test_table_reads_every_frequency():
    table = model.read_table(table_text("tran", model.TRAN_CODES), "tran", model.TRAN_CODES)
    assert len(table) == 10
    assert table["use", 112] == pytest.approx(2.288e9)


def test_table_fails_on_a_missing_line():
    with pytest.raises(model.BenchError):
        model.read_table(table_text("tran", model.TRAN_CODES, skip=("use", 64)), "tran", model.TRAN_CODES)


def test_table_fails_on_no_peak():
    with pytest.raises(model.BenchError):
        model.read_table(table_text("peak", list(range(128)), value=-1), "peak", range(128))


def test_table_fails_on_a_garbled_value():
    text = table_text("tran", model.TRAN_CODES).replace("tran_use[64] = 2336000000.0", "tran_use[64] = 2.3e9x")
    with pytest.raises((model.BenchError, ValueError)):
        model.read_table(text, "tran", model.TRAN_CODES)


def test_table_fails_on_a_repeated_line():
    text = table_text("tran", model.TRAN_CODES) + "tran_cal[16] = 2.38e9\n"
    with pytest.raises(model.BenchError):
        model.read_table(text, "tran", model.TRAN_CODES)


def test_capacitance_inverts_tank_frequency():
    assert model.capacitance(model.tank_hz(FIXED, BITS, 37)) == pytest.approx(
        FIXED + BITS[0] + BITS[2] + BITS[5], rel=1e-12)
    assert math.isfinite(model.capacitance(2.4e9))


# ------------------------------------------------------------------------------
# Fit from the ac peaks alone
# ------------------------------------------------------------------------------
def test_small_signal_fit_has_every_parameter_and_no_shift():
    peaks = {(state, code): model.tank_hz(FIXED, BITS, code) for state in model.STATES for code in range(128)}
    parameters, quality = model.fit_small_signal(peaks)
    full, _ = model.fit(peaks, {key: value * 0.995 for key, value in peaks.items()})
    assert set(parameters) == set(full)
    for state in model.STATES:
        assert parameters[f"shift_at_0_{state}"] == 0.0
        assert parameters[f"shift_slope_{state}"] == 0.0
        assert parameters[f"bit_cap_{state} 3"] == pytest.approx(BITS[3], rel=1e-5)
        assert quality[state] < 1e-9


def test_small_signal_fit_sees_a_tripled_bit3_unit():
    faulty = list(BITS)
    faulty[3] = UNIT * 10
    peaks = {(state, code): model.tank_hz(FIXED, faulty, code) for state in model.STATES for code in range(128)}
    parameters, _ = model.fit_small_signal(peaks)
    assert parameters["bit_cap_use 3"] / parameters["bit_cap_use 0"] == pytest.approx(10, rel=1e-4)
