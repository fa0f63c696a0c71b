# ---------------------------------------------------------------------------
# test_quantizer_threshold.py    Quantizer figures from a synthetic bench record
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig.post import quantizer_threshold

VDD = 1.8
VCM = 0.9
PERIOD = 30e-9
SHIFTS = (-0.02, 0.0, 0.02)


def search(nominal, threshold_value, count=6, first_move=0.024, shrink=0.65):
    """v2 values of a shrinking search about one threshold."""
    values = [nominal]
    move = first_move
    for _ in range(count - 1):
        values.append(values[-1] - move if values[-1] > threshold_value else values[-1] + move)
        move *= shrink
    return values


def record(high, low, full_range=(-0.7, -0.25, -0.51, 0.0, 0.3, 0.7)):
    """Bench waveforms for searches at each shift and a full-range part.

    high and low map each shift to the thresholds the quantizer decides at.
    """
    inputs, shifts = [], []
    for shift in SHIFTS:
        for values in (search(0.2, high[shift]), search(-0.2, low[shift])):
            inputs += values
            shifts += [shift] * len(values)
    inputs += list(full_range)
    shifts += [0.0] * len(full_range)

    inputs = np.array(inputs)
    shifts = np.array(shifts)
    high_at = np.array([high[s] for s in shifts])
    low_at = np.array([low[s] for s in shifts])
    high_bits = (inputs > high_at).astype(int)
    low_bits = (inputs > low_at).astype(int)

    time = np.arange(0, len(inputs) * PERIOD, 0.25e-9)
    phase = np.mod(time, PERIOD)
    index = np.minimum(np.floor(time / PERIOD).astype(int), len(inputs) - 1)
    strobe = np.where((phase > 10e-9) & (phase < 25e-9), VDD, 0.0)

    # bits change on the strobe and hold until the next one
    before = np.maximum(index - 1, 0)
    decided = phase > 12e-9
    q_high = np.where(decided, high_bits[index], high_bits[before])
    q_low = np.where(decided, low_bits[index], low_bits[before])

    v2 = inputs[index]
    vcm = np.full_like(time, VCM)
    return {
        "time": time,
        "v(strobe)": strobe,
        "v(v2p)": VCM + 0.05 + v2 / 2,
        "v(v2n)": VCM + 0.05 - v2 / 2,
        "v(vcm)": vcm,
        "v(vcm_ota)": vcm + shifts[index],
        "v(refp)": vcm + 0.4,
        "v(refn)": vcm - 0.4,
        "v(q_high)": VDD * q_high,
        "v(q_low)": VDD * q_low,
    }


# ---------------------------------------------------------------------------
# Known thresholds
# ---------------------------------------------------------------------------

def test_thresholds_at_each_shift():
    high = {-0.02: 0.2071, 0.0: 0.1952, 0.02: 0.2013}
    low = {-0.02: -0.1911, 0.0: -0.2088, 0.02: -0.1996}
    results, errors = quantizer_threshold.measure(record(high, low))
    for shift, mode in zip(SHIFTS, quantizer_threshold.COMMON_MODES):
        assert results[mode, "q_high"][0] == pytest.approx(high[shift], abs=3.5e-3)
        assert results[mode, "q_low"][0] == pytest.approx(low[shift], abs=3.5e-3)
        assert results[mode, "q_high"][1] == pytest.approx(0.2)
        assert results[mode, "q_low"][1] == pytest.approx(-0.2)
    assert errors == 0


def test_worst_threshold_found_in_either_group():
    for worst in SHIFTS:
        high = {shift: 0.2 for shift in SHIFTS}
        low = {shift: -0.2 for shift in SHIFTS}
        low[worst] = -0.2155
        results, _ = quantizer_threshold.measure(record(high, low))
        errors = [abs(value - nominal) for value, nominal, _ in results.values()]
        assert max(errors) == pytest.approx(0.0155, abs=3.5e-3)


def test_wrong_full_range_decision_is_counted():
    high = {shift: 0.2 for shift in SHIFTS}
    low = {shift: -0.2 for shift in SHIFTS}
    table = record(high, low)
    wrong = table["v(v2p)"] - table["v(v2n)"] > 0.69
    table["v(q_high)"] = np.where(wrong, 0.0, table["v(q_high)"])
    _, errors = quantizer_threshold.measure(table)
    assert errors == 1


# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------

def test_missing_shift_raises():
    high = {shift: 0.2 for shift in SHIFTS}
    low = {shift: -0.2 for shift in SHIFTS}
    table = record(high, low)
    shift = table["v(vcm_ota)"] - table["v(vcm)"]
    table["v(vcm_ota)"] = table["v(vcm)"] + np.where(shift > 0.01, 0.0, shift)
    with pytest.raises(ValueError):
        quantizer_threshold.measure(table)


def test_threshold_outside_the_search_raises():
    high = {shift: 0.2 for shift in SHIFTS}
    low = {shift: -0.2 for shift in SHIFTS}
    high[0.0] = 0.27
    with pytest.raises(ValueError):
        quantizer_threshold.measure(record(high, low))


def test_flat_strobe_raises():
    high = {shift: 0.2 for shift in SHIFTS}
    low = {shift: -0.2 for shift in SHIFTS}
    table = record(high, low)
    table["v(strobe)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        quantizer_threshold.measure(table)


def test_missing_column_raises():
    high = {shift: 0.2 for shift in SHIFTS}
    low = {shift: -0.2 for shift in SHIFTS}
    table = record(high, low)
    del table["v(vcm_ota)"]
    with pytest.raises(KeyError):
        quantizer_threshold.measure(table)
