# ---------------------------------------------------------------------------
# test_threshold.py    Threshold search on synthetic decision sweeps
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig import threshold

STEP = 0.5e-3


def sweep(low, high, threshold_value):
    inputs = np.arange(low, high + STEP / 2, STEP)
    return inputs, (inputs > threshold_value).astype(int)


def strobed_record(inputs, bits, vdd=1.8, period=30e-9):
    """Sampled waveforms of a strobe, a held bit and the input."""
    time = np.arange(0, len(inputs) * period, 0.5e-9)
    phase = np.mod(time, period)
    strobe = np.where((phase > 10e-9) & (phase < 25e-9), vdd, 0.0)
    index = np.floor(time / period).astype(int)
    held = np.where(phase > 12e-9, bits[index], np.concatenate(([0], bits))[index])
    return time, strobe, inputs[index], vdd * held


# ---------------------------------------------------------------------------
# Known thresholds
# ---------------------------------------------------------------------------

def test_positive_threshold_rising_sweep():
    inputs, bits = sweep(0.14, 0.26, 0.2123)
    value, spread, _ = threshold.find_threshold(inputs, bits, 2 * STEP)
    assert value == pytest.approx(0.2123, abs=0.25e-3)
    assert spread == 0


def test_negative_threshold_falling_sweep():
    inputs, bits = sweep(-0.26, -0.14, -0.1871)
    value, _, _ = threshold.find_threshold(inputs[::-1], bits[::-1], 2 * STEP)
    assert value == pytest.approx(-0.1871, abs=0.25e-3)


def test_toggling_gives_midpoint_and_spread():
    inputs, bits = sweep(0.14, 0.26, 0.2)
    near = np.flatnonzero(np.abs(inputs - 0.2) < 2e-3)
    bits[near[0]] = 1
    bits[near[-1]] = 0
    value, spread, _ = threshold.find_threshold(inputs, bits, 2 * STEP)
    assert value == pytest.approx(0.5 * (inputs[near[0]] + inputs[near[-1]]))
    assert spread == pytest.approx(inputs[near[-1]] - inputs[near[0]])


def test_bracket_between_nearest_decisions():
    inputs = np.array([0.2, 0.176, 0.188, 0.194, 0.197, 0.1955])
    bits = np.array([1, 0, 0, 0, 1, 1])
    value, spread, bracket = threshold.find_threshold(inputs, bits, 4e-3)
    assert value == pytest.approx(0.19475)
    assert bracket == pytest.approx(1.5e-3)
    assert spread == 0
    _, _, bracket = threshold.find_threshold(-inputs, 1 - bits, 4e-3)
    assert bracket == pytest.approx(1.5e-3)


def test_bracket_wider_than_resolution_raises():
    inputs = np.array([0.2, 0.176, 0.188, 0.194, 0.203])
    bits = np.array([1, 0, 0, 0, 1])
    with pytest.raises(ValueError, match="no decision between"):
        threshold.find_threshold(inputs, bits, 4e-3)
    value, _, bracket = threshold.find_threshold(inputs, bits, 8e-3)
    assert value == pytest.approx(0.197)
    assert bracket == pytest.approx(6e-3)


def test_decisions_from_waveforms():
    inputs, bits = sweep(-0.23, -0.17, -0.2049)
    time, strobe, held_input, held_bit = strobed_record(inputs, bits)
    sampled_input, sampled_bit = threshold.decisions(time, strobe, 0.9, held_input, held_bit)
    value, _, _ = threshold.find_threshold(sampled_input, sampled_bit, 2 * STEP)
    assert value == pytest.approx(-0.2049, abs=0.25e-3)


# ---------------------------------------------------------------------------
# Worst error
# ---------------------------------------------------------------------------

def test_worst_error_either_order():
    nominals = [0.2, -0.2]
    assert threshold.worst_error([0.231, -0.205], nominals) == pytest.approx(0.031)
    assert threshold.worst_error([0.205, -0.231], nominals) == pytest.approx(0.031)


def test_worst_error_sees_a_swapped_sign():
    assert threshold.worst_error([-0.2, -0.2], [0.2, -0.2]) == pytest.approx(0.4)


# ---------------------------------------------------------------------------
# Bad sweeps and files
# ---------------------------------------------------------------------------

def test_no_transition_raises():
    inputs, bits = sweep(0.14, 0.26, 0.3)
    with pytest.raises(ValueError):
        threshold.find_threshold(inputs, bits, 2 * STEP)


def test_jump_over_threshold_raises():
    inputs = np.concatenate((np.arange(-0.26, -0.14, STEP), np.arange(0.14, 0.26, STEP)))
    bits = (inputs > 0).astype(int)
    with pytest.raises(ValueError):
        threshold.find_threshold(inputs, bits, 2 * STEP)


def test_inverted_decision_raises():
    inputs, bits = sweep(0.14, 0.26, 0.2)
    with pytest.raises(ValueError):
        threshold.find_threshold(inputs, 1 - bits, 2 * STEP)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        threshold.read_table(tmp_path / "decisions.txt")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text(" time v(strobe)\n 0.0 0.0\n 1e-9 garbage\n")
    with pytest.raises(ValueError):
        threshold.read_table(path)


def test_short_row_raises(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text(" time v(strobe) v(md_q_high)\n 0.0 0.0 0.0\n 1e-9 1.8\n")
    with pytest.raises(ValueError):
        threshold.read_table(path)


def test_time_running_backwards_raises(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text(" time v(strobe)\n 2e-9 0.0\n 1e-9 1.8\n")
    with pytest.raises(ValueError):
        threshold.read_table(path)


# ---------------------------------------------------------------------------
# Full-range decisions and common-mode groups
# ---------------------------------------------------------------------------

def ideal_bits(inputs, quarter=0.2):
    return (inputs > quarter).astype(int), (inputs > -quarter).astype(int)


def test_ideal_decisions_have_no_errors():
    inputs = np.arange(-0.7, 0.7001, 0.02)
    high, low = ideal_bits(inputs)
    assert threshold.decision_errors(inputs, high, low, 0.2, 0.04) == 0


def test_wrong_decisions_are_counted_once_each():
    inputs = np.array([-0.6, -0.3, 0.0, 0.3, 0.6])
    high, low = ideal_bits(inputs)
    high[3] = 0
    low[0] = 1
    high[4] = 0
    low[4] = 0
    assert threshold.decision_errors(inputs, high, low, 0.2, 0.04) == 3


def test_swapped_bits_are_errors():
    inputs = np.array([-0.5, 0.0, 0.5])
    high, low = ideal_bits(inputs)
    # only level 0 tells the two bits apart
    assert threshold.decision_errors(inputs, low, high, 0.2, 0.04) == 1


def test_decisions_near_a_threshold_are_not_judged():
    inputs = np.array([0.17, 0.23, -0.17, -0.23, 0.25])
    high, low = ideal_bits(inputs)
    errors = threshold.decision_errors(inputs, 1 - high, 1 - low, 0.2, 0.04)
    assert errors == 1


def test_decision_errors_bad_input_raises():
    with pytest.raises(ValueError):
        threshold.decision_errors([0.3, 0.4], [1], [1, 1], 0.2, 0.04)
    with pytest.raises(ValueError):
        threshold.decision_errors([0.3], [2], [1], 0.2, 0.04)
    with pytest.raises(ValueError):
        threshold.decision_errors([], [], [], 0.2, 0.04)


def test_groups_by_nearest_common_mode():
    shifts = [-0.021, 0.0004, 0.019, -0.018, 0.0]
    group = threshold.nearest_group(shifts, [-0.02, 0.0, 0.02], 5e-3)
    assert list(group) == [0, 1, 2, 0, 1]


def test_shift_between_groups_raises():
    with pytest.raises(ValueError):
        threshold.nearest_group([0.01], [-0.02, 0.0, 0.02], 5e-3)


def test_strobe_pulses_pair_each_rise_with_its_fall():
    inputs, bits = sweep(0.19, 0.21, 0.2)
    time, strobe, _, _ = strobed_record(inputs, bits)
    rises, falls = threshold.strobe_pulses(time, strobe, 0.9)
    assert rises.size == falls.size == inputs.size
    assert np.allclose(falls - rises, 15e-9, atol=0.5e-9)


# ---------------------------------------------------------------------------
# Late flips
# ---------------------------------------------------------------------------

def phased_record(count=4, vdd=1.8, period=30e-9):
    """Strobe high from 10 to 25 ns of each period and phase 2 from 26 to 29 ns."""
    time = np.arange(0, count * period, 0.25e-9)
    phase = np.mod(time, period)
    strobe = np.where((phase > 10e-9) & (phase < 25e-9), vdd, 0.0)
    phase2 = np.where((phase > 26e-9) & (phase < 29e-9), vdd, 0.0)
    return time, phase, strobe, phase2


def held_bit(time, phase, bits, vdd=1.8, period=30e-9):
    index = np.floor(time / period).astype(int)
    return vdd * np.where(phase > 12e-9, bits[index], np.concatenate(([0], bits))[index])


def test_steady_bits_have_no_late_flips():
    time, phase, strobe, phase2 = phased_record()
    high = held_bit(time, phase, np.array([0, 1, 1, 0]))
    low = held_bit(time, phase, np.array([1, 1, 0, 1]))
    assert threshold.late_flips(time, strobe, 0.9, phase2, [high, low]) == 0


def test_flip_in_phase_2_is_counted_in_either_bit():
    time, phase, strobe, phase2 = phased_record()
    high = held_bit(time, phase, np.array([0, 1, 1, 0]))
    low = held_bit(time, phase, np.array([1, 1, 1, 1]))
    late = (time > 1 * 30e-9 + 27e-9) & (time < 1 * 30e-9 + 28e-9)
    flipped = np.where(late, 0.0, high)
    assert threshold.late_flips(time, strobe, 0.9, phase2, [flipped, low]) == 1
    assert threshold.late_flips(time, strobe, 0.9, phase2, [low, flipped]) == 1


def test_flips_counted_once_a_decision():
    time, phase, strobe, phase2 = phased_record()
    high = held_bit(time, phase, np.array([1, 1, 1, 1]))
    low = held_bit(time, phase, np.array([1, 1, 1, 1]))
    first = (time > 26.5e-9) & (time < 27.5e-9)
    third = (time > 2 * 30e-9 + 25.5e-9) & (time < 2 * 30e-9 + 26e-9)
    high = np.where(first | third, 0.0, high)
    low = np.where(first, 0.0, low)
    assert threshold.late_flips(time, strobe, 0.9, phase2, [high, low]) == 2


def test_bit_that_ends_changed_is_counted():
    time, phase, strobe, phase2 = phased_record()
    bits = np.array([0, 1, 1, 0])
    high = held_bit(time, phase, bits)
    index = np.floor(time / 30e-9).astype(int)
    moved = (index == 2) & (phase > 28e-9)
    high = np.where(moved, 0.0, high)
    assert threshold.late_flips(time, strobe, 0.9, phase2, [high]) == 1


def test_changes_outside_the_watch_are_not_flips():
    time, phase, strobe, phase2 = phased_record()
    high = held_bit(time, phase, np.array([0, 1, 1, 0]))
    # before the strobe's fall, and after phase 2 ends
    early = (time > 30e-9 + 20e-9) & (time < 30e-9 + 24e-9)
    after = (time > 30e-9 + 29.5e-9) | ((time > 2 * 30e-9) & (time < 2 * 30e-9 + 5e-9))
    high = np.where(early, 0.0, np.where(after, 0.0, high))
    assert threshold.late_flips(time, strobe, 0.9, phase2, [high]) == 0


def test_late_flips_without_phase_2_end_raises():
    time, phase, strobe, phase2 = phased_record()
    high = held_bit(time, phase, np.array([0, 1, 1, 0]))
    last = time > 3 * 30e-9 + 25.5e-9
    with pytest.raises(ValueError, match="no phase 2 ends"):
        threshold.late_flips(time, strobe, 0.9, np.where(last, 1.8, phase2), [high])


def test_late_flips_bad_bits_raise():
    time, phase, strobe, phase2 = phased_record()
    high = held_bit(time, phase, np.array([0, 1, 1, 0]))
    with pytest.raises(ValueError):
        threshold.late_flips(time, strobe, 0.9, phase2, [high[:-1]])
    with pytest.raises(ValueError):
        threshold.late_flips(time, strobe, 0.9, phase2, [])
