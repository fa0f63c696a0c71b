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
FULL_RANGE = (-0.7, -0.25, -0.51, -0.06, -0.32, 0.13, -0.13, 0.32, 0.06, 0.51, 0.25, 0.7)


def search(state, centre, reach, count, threshold_value, drift, gain):
    """v2 at each decision of one search, as the bench runs it.

    Integrator 2 takes v2 a gain of the way to each aim and then drifts.
    The search aims at the middle of its bracket less the drift measured
    on its last move. state holds v2, the aim and the drift, and is updated.
    Returns the values and the final bracket.
    """
    floor, ceiling = centre - reach, centre + reach
    values = []
    for place in range(count):
        v2 = state["v2"] + gain * (state["aim"] - state["v2"]) + drift
        if place > 0:
            state["drift"] = v2 - state["aim"]
        state["v2"] = v2
        values.append(v2)
        if v2 > threshold_value:
            ceiling = min(ceiling, v2)
        else:
            floor = max(floor, v2)
        state["aim"] = 0.5 * (floor + ceiling) - state["drift"]
    return values, (floor, ceiling)


def sequence(high, low, drift=0.0, gain=1.0):
    """v2 and the shift at each decision of the bench.

    high and low map each shift to the thresholds the quantizer decides at.
    The first block searches about the nominal thresholds, and each later
    block about the bracket that the same threshold's last search left.
    """
    state = {"v2": 0.0, "aim": 0.2, "drift": 0.0}
    inputs, shifts = [0.0], [SHIFTS[0]]
    brackets = {"high": (0.2, 0.2), "low": (-0.2, -0.2)}
    for block, shift in enumerate(SHIFTS):
        reach, count = (0.048, 5) if block == 0 else (0.016, 4)
        for name, thresholds in (("high", high), ("low", low)):
            centre = 0.5 * sum(brackets[name])
            state["aim"] = centre - state["drift"]
            values, brackets[name] = search(state, centre, reach, count, thresholds[shift], drift, gain)
            inputs += values
            shifts += [shift] * count
        if shift == 0.0:
            for value in FULL_RANGE:
                state["aim"] = value - state["drift"]
                state["v2"] += gain * (state["aim"] - state["v2"]) + drift
                inputs.append(state["v2"])
                shifts.append(shift)
    return np.array(inputs), np.array(shifts)


def record(high, low, drift=0.0, gain=1.0):
    """Bench waveforms of the decision sequence."""
    inputs, shifts = sequence(high, low, drift, gain)
    high_at = np.array([high.get(s, 0.2) for s in shifts])
    low_at = np.array([low.get(s, -0.2) for s in shifts])
    high_bits = (inputs > high_at).astype(int)
    low_bits = (inputs > low_at).astype(int)

    time = np.arange(0, len(inputs) * PERIOD, 0.25e-9)
    phase = np.mod(time, PERIOD)
    index = np.minimum(np.floor(time / PERIOD).astype(int), len(inputs) - 1)
    strobe = np.where((phase > 10e-9) & (phase < 25e-9), VDD, 0.0)
    phase2 = np.where((phase > 26e-9) & (phase < 29e-9), VDD, 0.0)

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
        "v(p2)": phase2,
        "v(v2p)": VCM + 0.05 + v2 / 2,
        "v(v2n)": VCM + 0.05 - v2 / 2,
        "v(vcm)": vcm,
        "v(vcm_ota)": vcm + shifts[index],
        "v(refp)": vcm + 0.4,
        "v(refn)": vcm - 0.4,
        "v(q_high)": VDD * q_high,
        "v(q_low)": VDD * q_low,
    }


def flat(value):
    return {shift: value for shift in SHIFTS}


# ---------------------------------------------------------------------------
# Known thresholds
# ---------------------------------------------------------------------------

def test_thresholds_at_each_shift():
    high = {-0.02: 0.2071, 0.0: 0.1952, 0.02: 0.2013}
    low = {-0.02: -0.1911, 0.0: -0.2008, 0.02: -0.1966}
    results, errors = quantizer_threshold.measure(record(high, low))
    for shift, mode in zip(SHIFTS, quantizer_threshold.COMMON_MODES):
        assert results[mode, "q_high"][0] == pytest.approx(high[shift], abs=1.6e-3)
        assert results[mode, "q_low"][0] == pytest.approx(low[shift], abs=1.6e-3)
        assert results[mode, "q_high"][1] == pytest.approx(0.2)
        assert results[mode, "q_low"][1] == pytest.approx(-0.2)
        assert 0 < results[mode, "q_high"][3] <= 3.1e-3
    assert errors == 0


@pytest.mark.parametrize("drift", (-0.006, -0.004, 0.004, 0.006))
@pytest.mark.parametrize("gain", (0.95, 1.05))
def test_thresholds_read_from_v2_through_drift(drift, gain):
    high = {-0.02: 0.1862, 0.0: 0.1893, 0.02: 0.1871}
    low = {-0.02: -0.2133, 0.0: -0.2101, 0.02: -0.2117}
    results, _ = quantizer_threshold.measure(record(high, low, drift, gain))
    for shift, mode in zip(SHIFTS, quantizer_threshold.COMMON_MODES):
        assert results[mode, "q_high"][0] == pytest.approx(high[shift], abs=2.5e-3)
        assert results[mode, "q_low"][0] == pytest.approx(low[shift], abs=2.5e-3)
        assert results[mode, "q_low"][3] < quantizer_threshold.RESOLUTION


def test_worst_threshold_found_in_either_group():
    for worst in SHIFTS:
        low = flat(-0.2)
        low[worst] = -0.2095
        results, _ = quantizer_threshold.measure(record(flat(0.2), low))
        errors = [abs(value - nominal) for value, nominal, _, _ in results.values()]
        assert max(errors) == pytest.approx(0.0095, abs=1.6e-3)


def test_threshold_near_the_limit_is_measured():
    results, _ = quantizer_threshold.measure(record(flat(0.2385), flat(-0.1615)))
    for mode in quantizer_threshold.COMMON_MODES:
        assert results[mode, "q_high"][0] == pytest.approx(0.2385, abs=1.6e-3)
        assert results[mode, "q_low"][0] == pytest.approx(-0.1615, abs=1.6e-3)


def test_wrong_full_range_decision_is_counted():
    table = record(flat(0.2), flat(-0.2))
    wrong = table["v(v2p)"] - table["v(v2n)"] > 0.69
    table["v(q_high)"] = np.where(wrong, 0.0, table["v(q_high)"])
    _, errors = quantizer_threshold.measure(table)
    assert errors == 1


def test_first_code_held_at_level_0_is_not_judged():
    table = record(flat(0.2), flat(-0.2))
    first = table["time"] < PERIOD
    # v2 far above q_high's threshold while the release holds level 0
    table["v(v2p)"] = np.where(first, table["v(v2p)"] + 0.13, table["v(v2p)"])
    table["v(v2n)"] = np.where(first, table["v(v2n)"] - 0.13, table["v(v2n)"])
    results, errors = quantizer_threshold.measure(table)
    assert errors == 0
    assert results["lo", "q_high"][0] == pytest.approx(0.2, abs=1.6e-3)
    assert results["lo", "q_high"][2] == 0


@pytest.mark.parametrize("high_bit, low_bit", ((1, 1), (0, 0), (1, 0)))
def test_first_code_other_than_level_0_is_an_error(high_bit, low_bit):
    table = record(flat(0.2), flat(-0.2))
    first = table["time"] < PERIOD
    table["v(q_high)"] = np.where(first, VDD * high_bit, table["v(q_high)"])
    table["v(q_low)"] = np.where(first, VDD * low_bit, table["v(q_low)"])
    _, errors = quantizer_threshold.measure(table)
    assert errors == 1


def test_late_flip_is_counted():
    table = record(flat(0.2), flat(-0.2))
    assert quantizer_threshold.late_flips(table) == 0
    time = table["time"]
    late = (time > 7 * PERIOD + 27e-9) & (time < 7 * PERIOD + 28e-9)
    table["v(q_low)"] = np.where(late, VDD - table["v(q_low)"], table["v(q_low)"])
    assert quantizer_threshold.late_flips(table) == 1


# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------

def test_middle_block_alone_for_the_model():
    high = {-0.02: 0.2071, 0.0: 0.1952, 0.02: 0.2013}
    low = {-0.02: -0.1911, 0.0: -0.2008, 0.02: -0.1966}
    table = record(high, low)
    end = np.flatnonzero(table["v(vcm_ota)"] - table["v(vcm)"] > 0.01)[0]
    table = {name: values[:end] for name, values in table.items()}
    results, _ = quantizer_threshold.measure(table, modes=("md",))
    assert set(results) == {("md", "q_high"), ("md", "q_low")}
    assert results["md", "q_high"][0] == pytest.approx(0.1952, abs=1.6e-3)
    assert results["md", "q_low"][0] == pytest.approx(-0.2008, abs=1.6e-3)
    with pytest.raises(ValueError, match="common mode hi"):
        quantizer_threshold.measure(table)


def test_missing_shift_raises():
    table = record(flat(0.2), flat(-0.2))
    shift = table["v(vcm_ota)"] - table["v(vcm)"]
    table["v(vcm_ota)"] = table["v(vcm)"] + np.where(shift > 0.01, 0.0, shift)
    with pytest.raises(ValueError):
        quantizer_threshold.measure(table)


def test_threshold_beyond_the_first_search_raises():
    high = flat(0.2)
    high[-0.02] = 0.25
    with pytest.raises(ValueError, match="q_high at common mode lo"):
        quantizer_threshold.measure(record(high, flat(-0.2)))


def test_threshold_beyond_a_later_search_raises():
    low = flat(-0.2)
    low[0.0] = -0.22
    with pytest.raises(ValueError, match="q_low at common mode md"):
        quantizer_threshold.measure(record(flat(0.2), low))


def test_flat_strobe_raises():
    table = record(flat(0.2), flat(-0.2))
    table["v(strobe)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        quantizer_threshold.measure(table)


def test_missing_column_raises():
    table = record(flat(0.2), flat(-0.2))
    del table["v(vcm_ota)"]
    with pytest.raises(KeyError):
        quantizer_threshold.measure(table)


# ---------------------------------------------------------------------------
# Figures printed from a decision file
# ---------------------------------------------------------------------------

def write_decisions(folder, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "decisions.txt", rows, header=" ".join(names), comments="")


def test_figures_printed(tmp_path, monkeypatch, capsys):
    write_decisions(tmp_path, record(flat(0.1913), flat(-0.2072)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    quantizer_threshold.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["threshold_error_mv"]) == pytest.approx(8.7, abs=1.6)
    assert float(figures["thr_high_mv"]) == pytest.approx(191.3, abs=1.6)
    assert float(figures["thr_low_mv"]) == pytest.approx(-207.2, abs=1.6)
    assert 0 < float(figures["threshold_bracket_mv"]) <= 3.1
    assert figures["decision_errors"] == "0"
    assert figures["late_flips"] == "0"


def test_missing_phase_2_stops_the_figures(tmp_path, monkeypatch, capsys):
    table = record(flat(0.2), flat(-0.2))
    del table["v(p2)"]
    write_decisions(tmp_path, table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="quantizer_threshold"):
        quantizer_threshold.main()
    assert capsys.readouterr().out == ""


def test_unbracketed_search_stops_the_figures(tmp_path, monkeypatch, capsys):
    high = flat(0.2)
    high[0.02] = 0.225
    write_decisions(tmp_path, record(high, flat(-0.2)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="q_high at common mode hi"):
        quantizer_threshold.main()
    assert capsys.readouterr().out == ""

