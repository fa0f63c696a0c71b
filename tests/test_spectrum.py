# ---------------------------------------------------------------------------
# test_spectrum.py    Tests of the spectrum figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig import spectrum
from vensig.wrdata import MeasureError

RATE = 5.12e6
COUNT = 65536
BAND = 20e3


def noisy_tone(amplitude_dbfs, noise_rms, seed=1):
    bin_ = spectrum.coherent_bin(4700, RATE, COUNT)
    rng = np.random.default_rng(seed)
    return bin_, spectrum.tone(amplitude_dbfs, bin_, COUNT) + noise_rms * rng.standard_normal(COUNT)


# ---------------------------------------------------------------------------
# Tone
# ---------------------------------------------------------------------------

def test_coherent_bin_nearest_odd():
    assert spectrum.coherent_bin(4700, RATE, COUNT) == 61
    assert spectrum.coherent_bin(4650, RATE, COUNT) == 59


def test_tone_above_full_scale_fails():
    with pytest.raises(MeasureError):
        spectrum.tone(0.5, 61, COUNT)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_known_tone_and_noise_floor():
    # white noise of 1e-4 FS rms: in-band share 2 * 20 kHz / 5.12 MHz
    bin_, codes = noisy_tone(-6, 1e-4)
    result = spectrum.figures(spectrum.power_spectrum(codes), bin_, BAND, RATE)
    in_band = 1e-8 * (256 - 2 - 5) / (COUNT / 2)
    expected = 10 * np.log10(0.5 * 10 ** (-6 / 10) / in_band)
    assert result.signal_dbfs == pytest.approx(-6.0, abs=0.01)
    assert result.sndr_db == pytest.approx(expected, abs=1.0)
    assert result.noise_power == pytest.approx(in_band, rel=0.25)


def test_harmonic_counts_in_sndr_not_snr():
    bin_, codes = noisy_tone(-6, 1e-5)
    codes = codes + 1e-3 * np.sin(2 * np.pi * 3 * bin_ * np.arange(COUNT) / COUNT)
    result = spectrum.figures(spectrum.power_spectrum(codes), bin_, BAND, RATE)
    # third harmonic 1e-3 against 0.5012 peak: 54.0 dB
    assert result.sfdr_db == pytest.approx(20 * np.log10(0.5012 / 1e-3), abs=0.1)
    assert result.sndr_db == pytest.approx(54.0, abs=0.2)
    assert result.snr_db > result.sndr_db + 20
    assert result.harmonic_power == pytest.approx(0.5e-6, rel=0.05)


def test_garbled_codes_fail():
    codes = np.ones(COUNT)
    codes[10] = np.nan
    with pytest.raises(MeasureError):
        spectrum.power_spectrum(codes)
    with pytest.raises(MeasureError):
        spectrum.power_spectrum(np.ones(10))


def test_tone_outside_band_fails():
    bin_, codes = noisy_tone(-6, 1e-4)
    power = spectrum.power_spectrum(codes)
    with pytest.raises(MeasureError):
        spectrum.figures(power, 300, BAND, RATE)


def test_peak_in_both_orders():
    sweep = [(-20.0, 70.0), (-6.0, 80.0), (-3.0, 79.0)]
    assert spectrum.peak(sweep) == (-6.0, 80.0)
    assert spectrum.peak(reversed(sweep)) == (-6.0, 80.0)
    with pytest.raises(MeasureError):
        spectrum.peak([])
    with pytest.raises(MeasureError):
        spectrum.peak([(-6.0, float("nan"))])


# ---------------------------------------------------------------------------
# Quantizer gain and NTF
# ---------------------------------------------------------------------------

def test_quantizer_gain_known_and_signed():
    v2 = np.linspace(-1, 1, 101)
    assert spectrum.quantizer_gain(v2, 2 * v2) == pytest.approx(2.0)
    assert spectrum.quantizer_gain(v2, -2 * v2) == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        spectrum.quantizer_gain(v2, v2[:-1])


def test_ntf_at_gains_two_and_four():
    assert spectrum.ntf_denominator(2.0) == pytest.approx((-1.0, 0.5))
    assert spectrum.ntf_denominator(4.0) == pytest.approx((0.0, 0.0))
    # gain 2 doubles the in-band NTF against gain 4
    assert spectrum.ntf_gain(2.0, 1e3) / spectrum.ntf_gain(4.0, 1e3) == pytest.approx(2.0, rel=1e-3)
