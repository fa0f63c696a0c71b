# ---------------------------------------------------------------------------
# test_phase_margin.py    Crossover, phase margin and Tian combination
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig.phase_margin import crossover, tian_loop_gain


def two_pole(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


FREQUENCY = np.logspace(0, 10, 801)


# ---------------------------------------------------------------------------
# Known two-pole loop
# ---------------------------------------------------------------------------

def test_two_pole_margin_and_crossover():
    # A0 = 1000, poles at 10 kHz and 10 MHz. |T| = 1 solves
    # (1 + x^2)(1 + x^2 / 1e6) = 1e6 with x = f / 10 kHz: x = 786.15, so
    # f = 7.8615 MHz and PM = 180 - atan(786.15) - atan(0.78615) = 51.89 deg.
    frequency_ugf, margin = crossover(FREQUENCY, two_pole(FREQUENCY, 1000, 1e4, 1e7))
    assert frequency_ugf == pytest.approx(7.8615e6, rel=0.01)
    assert margin == pytest.approx(51.89, abs=0.5)


def test_swapped_sign_is_not_the_same_margin():
    # A loop gain of the wrong sign starts at 180 deg: positive feedback
    with pytest.raises(ValueError, match="not positive"):
        crossover(FREQUENCY, -two_pole(FREQUENCY, 1000, 1e4, 1e7))


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        crossover(FREQUENCY, two_pole(FREQUENCY, 1000, 1e12, 1e13))


def test_starting_below_one_raises():
    with pytest.raises(ValueError):
        crossover(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e4, 1e7))


def test_nan_raises():
    loop_gain = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    loop_gain[10] = np.nan
    with pytest.raises(ValueError):
        crossover(FREQUENCY, loop_gain)


# ---------------------------------------------------------------------------
# Tian combination with a loaded break
# ---------------------------------------------------------------------------

def test_tian_recovers_loop_gain_where_voltage_injection_fails():
    # Return side: Thevenin source -G v_forward behind Z; forward side: an
    # admittance Y. The loop gain at the break is T = G / (1 + Z Y).
    s = 2j * np.pi * FREQUENCY
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    impedance = 250e3 / (1 + s * 250e3 * 0.1e-12)
    admittance = s * 60e-15
    expected = gain / (1 + impedance * admittance)

    # series voltage injection: v_return = -(G + Z Y) v_forward
    t_voltage = gain + impedance * admittance
    # shunt current injection: i_return / i_forward = (1 + G) / (Z Y)
    t_current = (1 + gain) / (impedance * admittance)

    combined = tian_loop_gain(t_voltage, t_current)
    assert np.allclose(combined, expected, rtol=1e-9)

    _, margin_true = crossover(FREQUENCY, expected)
    _, margin_tian = crossover(FREQUENCY, combined)
    _, margin_voltage = crossover(FREQUENCY, t_voltage)
    assert margin_tian == pytest.approx(margin_true, abs=0.01)
    assert abs(margin_voltage - margin_true) > 5
