# ---------------------------------------------------------------------------
# test_model.py    Tests of the loop model
# ---------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from vensig import model, spectrum

RATE = 5.12e6
COUNT = 65536


def sqnr(params, rng=None):
    bin_ = spectrum.coherent_bin(4700, RATE, COUNT)
    codes, _, _ = model.simulate(spectrum.tone(-6, bin_, COUNT), params, rng)
    return spectrum.figures(spectrum.power_spectrum(codes), bin_, 20e3, RATE)


# ---------------------------------------------------------------------------
# Ideal loop
# ---------------------------------------------------------------------------

def test_ideal_loop_equations():
    x = np.array([0.3, -0.2, 0.1, 0.0, 0.5])
    codes, v1, v2 = model.simulate(x, model.Parameters(), None)
    for n in range(x.size - 1):
        assert v1[n + 1] == pytest.approx(v1[n] + 0.5 * (x[n] - codes[n]))
        assert v2[n + 1] == pytest.approx(v2[n] + 0.5 * (v1[n] - codes[n]) + 0.5 * x[n])
    assert model.quantize(0.26, None) == 1
    assert model.quantize(-0.26, None) == -1
    assert model.quantize(0.24, None) == 0


def test_ideal_sqnr_at_minus_6_dbfs():
    result = sqnr(model.Parameters())
    assert result.sndr_db == pytest.approx(89.5, abs=1.0)


@pytest.mark.parametrize("thresholds", [(0.30, -0.30), (0.20, -0.20), (0.30, -0.20), (0.20, -0.30)])
def test_thresholds_at_the_row_edges(thresholds):
    # 40 mV on 0.2 V is 0.05 FS; the budget holds 81.6 dB at the worst of five tones
    result = sqnr(model.Parameters(thresholds=thresholds))
    assert 81.6 <= result.sndr_db < 90


def test_window_terms():
    for x in (0.25, 0.2501):
        codes, v1, _ = model.simulate(np.full(289, x), model.Parameters(), None)
        term = model.window_term(v1, 32, 256)
        print(f"x = {x}: mean of codes 32 to 287 {codes[32:288].mean():.6f}, window term {term:+.6f} FS")
        assert codes[32:288].mean() - x == pytest.approx(term, abs=1e-12)
        assert abs(term) < 0.0043
    with pytest.raises(ValueError):
        model.window_term(v1, 32, 257)


def test_replay_matches_simulation():
    params = model.Parameters(ota1_gain=1000.0, ota2_gain=1000.0, thresholds=(0.27, -0.22))
    x = 0.4 * np.sin(np.arange(500) / 7)
    codes, v1, v2 = model.simulate(x, params, None)
    replayed1, replayed2 = model.replay(x, codes, params)
    assert np.array_equal(replayed1, v1) and np.array_equal(replayed2, v2)
    with pytest.raises(ValueError):
        model.replay(x, codes[:-1], params)


# ---------------------------------------------------------------------------
# Terms
# ---------------------------------------------------------------------------

def test_finite_gain_leak():
    # Cs/Ci = 1/2, no parasitic, gain 100: pole (1 + 1/100) / (1 + 1.5/100)
    pole, gain = model.integrator_terms(1.5e-12, 3e-12, 0.0, 100.0)
    assert pole == pytest.approx(1.01 / 1.015)
    assert gain == pytest.approx(1 / 1.015)
    assert model.integrator_terms(1.5e-12, 3e-12, 0.0, None) == (1.0, 1.0)


def test_settling_linear_and_slewing():
    linear = model.Settling(tau=10e-9, window=50e-9)
    assert model.settled(0.4, linear) == pytest.approx(0.4 * (1 - np.exp(-5)))
    assert model.settled(-0.4, linear) == pytest.approx(-0.4 * (1 - np.exp(-5)))
    slewing = model.Settling(tau=10e-9, slew_rate=20e6, window=50e-9)
    # 0.4 V slews 10 ns, then 0.2 V decays over 40 ns
    assert model.settled(0.4, slewing) == pytest.approx(0.4 - 0.2 * np.exp(-4))
    assert model.settled(-2.0, slewing) == pytest.approx(-1.0)


def test_settling_fit_recovers_a_known_response():
    known = model.Settling(tau=8e-9, slew_rate=40e6, window=91e-9)
    points = [(step, model.settle_time(step, known)) for step in (0.4, 0.78)]
    fitted = model.fit_settling(points[0], points[1], 91e-9)
    assert fitted.tau == pytest.approx(8e-9, rel=1e-3)
    assert fitted.slew_rate == pytest.approx(40e6, rel=1e-3)
    # both orders of the points and a larger step settling first
    with pytest.raises(ValueError):
        model.fit_settling(points[1], points[0], 91e-9)
    linear = model.fit_settling((0.4, 50e-9), (0.78, 49e-9), 91e-9)
    assert linear.tau == pytest.approx(50e-9 / np.log(1000))
    assert np.isinf(linear.slew_rate)


def test_ktc_variance_of_integrator1():
    params = model.Parameters(temperature=85.0)
    first, _, _ = model.ktc_variances(params)
    inband = first * model.VREF**2 / 128
    assert inband == pytest.approx(1.03e-10, rel=0.02)


def test_flicker_series_inband_power():
    flicker = model.Flicker(coefficient=1e-11, exponent=1.0)
    series = model.flicker_series(flicker, COUNT, np.random.default_rng(7))
    power = np.abs(np.fft.rfft(series)) ** 2 * 2 / COUNT**2
    frequency = np.fft.rfftfreq(COUNT, 1 / RATE)
    band = (frequency >= 78) & (frequency <= 20e3)
    expected = 1e-11 * np.log(20e3 / 78)
    assert power[band].sum() == pytest.approx(expected, rel=0.2)


def test_noise_terms_lower_sndr():
    quiet = sqnr(model.Parameters())
    noisy = sqnr(model.Parameters(temperature=85.0, ota_thermal=1e-10 * 128),
                 np.random.default_rng(3))
    # two lines of 1e-10 V^2 on about 1.5e-10: near 84 dB
    assert noisy.sndr_db == pytest.approx(84.0, abs=1.5)
    assert noisy.sndr_db < quiet.sndr_db - 3


def test_mismatch_is_seeded_and_small():
    params = model.Parameters()
    first = model.mismatched(params, 4.7e-3, np.random.default_rng(5))
    again = model.mismatched(params, 4.7e-3, np.random.default_rng(5))
    assert first == again
    assert abs(first.cs1 / params.cs1 - 1) < 1e-3
    assert first.cs1 != params.cs1
