# ---------------------------------------------------------------------------
# test_codes.py    Code sampling, mean code and power
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig.codes import average_power, mean_error, rising_edges, sample_codes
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
