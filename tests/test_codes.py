# ---------------------------------------------------------------------------
# test_codes.py    Code sampling, mean code and power
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig import codes
from vensig.codes import (average_power, before_strobe, common_mode_error, mean_error,
                          rising_edges, sample_codes)
from vensig.wrdata import MeasureError

VDD = 1.8
PERIOD = 195.3125e-9


def bit_waveforms(codes, edge_fraction=0.5):
    """clk_bit, q_high, q_low as ngspice would sample them, 100 points a period."""
    time = np.arange(len(codes) * 100) * PERIOD / 100
    clk_bit = np.where((time / PERIOD) % 1 >= edge_fraction, VDD, 0.0)
    index = np.clip((time / PERIOD).astype(int), 0, len(codes) - 1)
    code = np.asarray(codes)[index]
    q_high = np.where(code == 1, VDD, 0.0)
    q_low = np.where(code >= 0, VDD, 0.0)
    return time, clk_bit, q_high, q_low


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def test_codes_follow_the_bits():
    pattern = [1, 0, -1, -1, 0, 1, 1, 0]
    codes, edges = sample_codes(*bit_waveforms(pattern), VDD)
    assert list(codes) == pattern
    assert np.allclose(np.diff(edges), PERIOD, rtol=1e-3)


def test_inverted_bits_give_negated_codes():
    time, clk_bit, q_high, q_low = bit_waveforms([1, 1, -1, 0])
    codes, _ = sample_codes(time, clk_bit, VDD - q_high, VDD - q_low, VDD)
    assert list(codes) == [-1, -1, 1, 0]


def test_bubble_reads_level_zero():
    time = np.linspace(0, 2 * PERIOD, 201)
    clk_bit = np.where((time / PERIOD) % 1 >= 0.5, VDD, 0.0)
    codes, _ = sample_codes(time, clk_bit, np.full_like(time, VDD), np.zeros_like(time), VDD)
    assert list(codes) == [0, 0]


def test_undecided_bit_raises():
    time, clk_bit, q_high, q_low = bit_waveforms([1, 0, 1])
    q_low[:] = VDD / 2
    with pytest.raises(MeasureError, match="undecided"):
        sample_codes(time, clk_bit, q_high, q_low, VDD)


def test_no_edge_raises():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError, match="no rising"):
        sample_codes(time, np.zeros_like(time), time * 0, time * 0, VDD)


def test_edges_before_release_are_dropped():
    time, clk_bit, _, _ = bit_waveforms([0] * 10)
    edges = rising_edges(time, clk_bit, VDD / 2, after=3 * PERIOD)
    assert edges[0] > 3 * PERIOD and len(edges) == 7


# ---------------------------------------------------------------------------
# Mean code
# ---------------------------------------------------------------------------

def test_mean_of_a_known_pattern():
    codes = np.tile([1, 0, 0, 0], 72)
    mean, error = mean_error(codes, 0.25)
    assert mean == pytest.approx(0.25) and error == pytest.approx(0.0)


def test_mean_error_has_no_sign():
    codes = np.tile([1, 0], 144)
    assert mean_error(codes, 0.25)[1] == pytest.approx(0.25)
    assert mean_error(-codes, -0.25)[1] == pytest.approx(0.25)
    assert mean_error(codes, 0.75)[1] == pytest.approx(0.25)


def test_first_codes_are_discarded():
    codes = np.concatenate(([-1] * 32, [1] * 256))
    assert mean_error(codes, 1.0)[1] == pytest.approx(0.0)


def test_short_or_bad_code_lists_raise():
    with pytest.raises(MeasureError, match="needed"):
        mean_error(np.zeros(287, dtype=int), 0.0)
    with pytest.raises(MeasureError, match="outside"):
        mean_error(np.full(288, 2), 0.0)


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def test_power_of_a_constant_load():
    time = np.linspace(0, 10e-6, 1001)
    volts = np.full_like(time, 1.8)
    current = np.full_like(time, -300e-6)
    assert average_power(time, volts, current, 2e-6, 8e-6) == pytest.approx(540e-6)
    assert average_power(time, volts, -current, 2e-6, 8e-6) == pytest.approx(-540e-6)


def test_power_keeps_narrow_spikes():
    time = np.array([0, 1e-6, 1e-6 + 1e-10, 1e-6 + 2e-10, 2e-6])
    current = np.array([0, 0, -1e-3, 0, 0])
    volts = np.full_like(time, 1.0)
    assert average_power(time, volts, current, 0, 2e-6) == pytest.approx(1e-13 / 2e-6)


def test_power_window_outside_run_raises():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside"):
        average_power(time, time, time, 0.5e-6, 2e-6)


# ---------------------------------------------------------------------------
# Samples before the strobe
# ---------------------------------------------------------------------------

def strobed(count=6, strobe_at=0.25, edge_at=0.5):
    """A ramp, a strobe pulse and a code edge in every period."""
    time = np.arange(count * 1000) * PERIOD / 1000
    place = (time / PERIOD) % 1
    strobe = np.where((place >= strobe_at) & (place < strobe_at + 0.2), VDD, 0.0)
    edges = (np.arange(count) + edge_at) * PERIOD
    return time, strobe, edges


def test_value_just_before_each_strobe():
    time, strobe, edges = strobed()
    ramp = time * 1e6
    (values,) = before_strobe(time, strobe, edges, [ramp], VDD / 2, lead=1e-9)
    expected = ((np.arange(6) + 0.25) * PERIOD - 1e-9) * 1e6
    assert values == pytest.approx(expected, abs=2 * PERIOD / 1000 * 1e6)


def test_kickback_after_the_strobe_is_not_read():
    time, strobe, edges = strobed()
    v2 = np.where(strobe > 0, 0.3, 0.2)
    (values,) = before_strobe(time, strobe, edges, [v2], VDD / 2)
    assert values == pytest.approx(np.full(6, 0.2))


def test_missing_strobe_raises():
    time, strobe, edges = strobed()
    strobe[(time > 2 * PERIOD) & (time < 3 * PERIOD)] = 0.0
    with pytest.raises(MeasureError, match="no strobe between"):
        before_strobe(time, strobe, edges, [time], VDD / 2)


def test_edge_before_any_strobe_raises():
    time, strobe, edges = strobed(strobe_at=0.6, edge_at=0.5)
    with pytest.raises(MeasureError, match="before the first strobe"):
        before_strobe(time, strobe, edges, [time], VDD / 2)


@pytest.mark.parametrize("shifts", [(0.004, -0.012), (-0.012, 0.004)])
def test_common_mode_error_is_the_largest_magnitude(shifts):
    reference = np.array([0.9, 0.9])
    positive = reference + 0.2 + np.array(shifts)
    negative = reference - 0.2 + np.array(shifts)
    assert common_mode_error(positive, negative, reference) == pytest.approx(0.012)


def test_common_mode_error_of_nothing_raises():
    with pytest.raises(MeasureError):
        common_mode_error([], [], [])


# ---------------------------------------------------------------------------
# Decimator words
# ---------------------------------------------------------------------------

def word_traces(words, width=16, period=200e-9):
    """valid and bit traces holding each word for one period after a rise."""
    time = np.arange(0, (2 * len(words) + 2) * period, period / 20)
    valid = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(width)]
    for index, word in enumerate(words):
        start, stop = (2 * index + 1) * period, (2 * index + 2) * period
        inside = (time >= start) & (time < stop)
        valid[inside] = 1.0
        pattern = word & ((1 << width) - 1)
        for bit in range(width):
            if pattern >> (width - 1 - bit) & 1:
                bits[bit][inside] = 1.0
    return time, valid, bits


def test_words_read_back_with_sign():
    time, valid, bits = word_traces([32767, -32768, -5, 300])
    assert codes.decimator_words(time, valid, bits, 1.0, 100e-9) == [32767, -32768, -5, 300]


def test_words_keep_their_order():
    time, valid, bits = word_traces([300, -5])
    assert codes.decimator_words(time, valid, bits, 1.0, 100e-9) == [300, -5]


def test_undecided_word_bit_fails():
    time, valid, bits = word_traces([7])
    bits[15] = np.where(bits[15] > 0.5, 0.5, bits[15])
    with pytest.raises(MeasureError, match="bit 0 undecided"):
        codes.decimator_words(time, valid, bits, 1.0, 100e-9)


def test_no_word_bits_fails():
    time, valid, _ = word_traces([7])
    with pytest.raises(MeasureError):
        codes.decimator_words(time, valid, [], 1.0, 100e-9)


def test_word_differences_count_missing_and_extra():
    assert codes.word_differences([1, 2, 3], [1, 2, 3]) == 0
    assert codes.word_differences([1, 5, 3], [1, 2, 3]) == 1
    assert codes.word_differences([1, 2, 3], [1, 5, 3]) == 1
    assert codes.word_differences([1, 2], [1, 2, 3]) == 1
    assert codes.word_differences([1, 2, 3], [1, 2]) == 1
    assert codes.word_differences([], [4]) == 1


# ---------------------------------------------------------------------------
# Late flips
# ---------------------------------------------------------------------------

def decided(pattern, toggles=((), ())):
    """Strobe at a quarter period, decisions 5 ns later, code edges at half.

    toggles holds, for q_high and q_low, times after which the bit is inverted.
    """
    time = np.linspace(0, len(pattern) * PERIOD, len(pattern) * 2000 + 1)
    phase = (time / PERIOD) % 1
    strobe = np.where((phase >= 0.25) & (phase < 0.5), VDD, 0.0)
    index = np.clip(((time - 0.25 * PERIOD - 5e-9) / PERIOD).astype(int), 0, len(pattern) - 1)
    code = np.asarray(pattern)[index]
    q_high = np.where(code == 1, VDD, 0.0)
    q_low = np.where(code >= 0, VDD, 0.0)
    for trace, times in zip((q_high, q_low), toggles):
        for moment in times:
            trace[time >= moment] = VDD - trace[time >= moment]
    edges = (np.arange(len(pattern)) + 0.5) * PERIOD
    return time, edges, strobe, [q_high, q_low]


def test_decisions_at_the_strobe_are_not_flips():
    time, edges, strobe, bits = decided([1, -1, 0, 1, -1, 1])
    assert codes.late_flips(time, edges, strobe, bits, VDD / 2) == 0


def test_flips_count_each_change_of_either_bit():
    glitch = (2.6 * PERIOD, 2.7 * PERIOD)
    late = (4.9 * PERIOD,)
    time, edges, strobe, bits = decided([1, 1, 1, 0, 0, 0], (glitch, late))
    assert codes.late_flips(time, edges, strobe, bits, VDD / 2) == 3
    time, edges, strobe, bits = decided([1, 1, 1, 0, 0, 0], (late, glitch))
    assert codes.late_flips(time, edges, strobe, bits, VDD / 2) == 3
    time, edges, strobe, bits = decided([1, 1, 1, 0, 0, 0], ((), glitch))
    assert codes.late_flips(time, edges, strobe, bits, VDD / 2) == 2


def test_window_opens_at_the_code_edge():
    edge = 2.5 * PERIOD
    time, edges, strobe, bits = decided([0, 0, 0, 0], ((edge + 1e-9,), ()))
    assert codes.late_flips(time, edges, strobe, bits, VDD / 2) == 1
    time, edges, strobe, bits = decided([0, 0, 0, 0], ((edge - 1e-9,), ()))
    assert codes.late_flips(time, edges, strobe, bits, VDD / 2) == 0


def test_window_closes_at_the_next_strobe():
    strobe_rise = 3.25 * PERIOD
    time, edges, strobe, bits = decided([0, 0, 0, 0, 0], ((), (strobe_rise - 1e-9,)))
    assert codes.late_flips(time, edges, strobe, bits, VDD / 2) == 1
    time, edges, strobe, bits = decided([0, 0, 0, 0, 0], ((), (strobe_rise + 1e-9,)))
    assert codes.late_flips(time, edges, strobe, bits, VDD / 2) == 0


def test_last_window_runs_to_the_end_of_the_trace():
    time, edges, strobe, bits = decided([1, 0, 1], ((2.9 * PERIOD,), ()))
    assert codes.late_flips(time, edges, strobe, bits, VDD / 2) == 1


def test_repeated_time_points_are_read():
    time, edges, strobe, bits = decided([1, 0, 0], ((1.7 * PERIOD,), ()))
    time = np.insert(time, 900, time[900])
    strobe = np.insert(strobe, 900, strobe[900])
    bits = [np.insert(bit, 900, bit[900]) for bit in bits]
    assert codes.late_flips(time, edges, strobe, bits, VDD / 2) == 1


@pytest.mark.parametrize("garble", ["short", "nan", "time", "no_edges", "no_bits", "edge_order"])
def test_garbled_traces_fail(garble):
    time, edges, strobe, bits = decided([1, 0, -1, 0])
    if garble == "short":
        bits[1] = bits[1][:-5]
    elif garble == "nan":
        strobe[100] = np.nan
    elif garble == "time":
        time[10] = time[9] - 1e-12
    elif garble == "no_edges":
        edges = edges[:0]
    elif garble == "no_bits":
        bits = []
    elif garble == "edge_order":
        edges = edges[::-1]
    with pytest.raises(MeasureError):
        codes.late_flips(time, edges, strobe, bits, VDD / 2)
