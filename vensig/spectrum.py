# ---------------------------------------------------------------------------
# spectrum.py    Coherent tone, windowed spectrum and in-band figures
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from math import gcd

import numpy as np

from vensig.wrdata import MeasureError

FULL_SCALE_POWER = 0.5      # mean square of a full-scale sine, FS^2
SIGNAL_BINS = 2             # Hann main lobe each side of the tone, with margin
DC_BINS = 2                 # DC and its window leakage
HARMONICS = range(2, 10)


@dataclass
class Figures:
    sndr_db: float
    snr_db: float
    sfdr_db: float
    signal_dbfs: float
    noise_power: float          # FS^2 in band, harmonics included
    harmonic_power: float       # FS^2 in band


# ---------------------------------------------------------------------------
# Tone
# ---------------------------------------------------------------------------

def coherent_bin(target_hz, sample_rate, count):
    """FFT bin nearest target_hz that is prime to count, so every code is a new phase."""
    if not 0 < target_hz < sample_rate / 2 or count < 8:
        raise MeasureError(f"no tone near {target_hz} Hz at {sample_rate} Hz, {count} points")
    centre = target_hz * count / sample_rate
    candidates = [bin_ for bin_ in range(1, count // 2) if gcd(bin_, count) == 1]
    return min(candidates, key=lambda bin_: (abs(bin_ - centre), bin_))


def tone(amplitude_dbfs, bin_, count):
    """Sine of the given level (dBFS, full scale 1) on an FFT bin, one value a period."""
    if amplitude_dbfs > 0:
        raise MeasureError(f"amplitude {amplitude_dbfs} dBFS is above full scale")
    amplitude = 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(count) / count)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def power_spectrum(codes):
    """One-sided Hann power spectrum, FS^2 a bin; a bin sum gives mean square."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 64:
        raise MeasureError(f"{codes.size} codes, too few for a spectrum")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("codes that are not finite")
    window = np.hanning(codes.size + 1)[:-1]
    transform = np.fft.rfft(codes * window)
    return 2 * np.abs(transform) ** 2 / (codes.size * np.sum(window**2))


def band_bin(band_hz, sample_rate, count):
    last = int(np.floor(band_hz * count / sample_rate))
    if last <= DC_BINS + 2 * SIGNAL_BINS or last >= count // 2:
        raise MeasureError(f"band of {band_hz} Hz is {last} bins")
    return last


def lobe(bin_, count):
    return np.arange(bin_ - SIGNAL_BINS, bin_ + SIGNAL_BINS + 1) % count


def folded(bin_, count):
    bin_ %= count
    return min(bin_, count - bin_)


def figures(power, signal_bin, band_hz, sample_rate):
    """SNDR, SNR and SFDR in the band from a one-sided spectrum of power_spectrum."""
    power = np.asarray(power, dtype=float)
    count = 2 * (power.size - 1)
    last = band_bin(band_hz, sample_rate, count)
    if not DC_BINS + SIGNAL_BINS <= signal_bin <= last - SIGNAL_BINS:
        raise MeasureError(f"tone bin {signal_bin} is outside the band's bins {DC_BINS} to {last}")

    in_band = np.zeros(power.size, dtype=bool)
    in_band[DC_BINS:last + 1] = True
    signal_mask = np.zeros(power.size, dtype=bool)
    signal_mask[lobe(signal_bin, count)] = True
    harmonic_mask = np.zeros(power.size, dtype=bool)
    for order in HARMONICS:
        centre = folded(order * signal_bin, count)
        if DC_BINS <= centre <= last:
            for member in lobe(centre, count):
                harmonic_mask[folded(member, count)] = True
    harmonic_mask &= ~signal_mask

    signal = power[signal_mask].sum()
    if signal <= 0:
        raise MeasureError("no signal in the tone's bins")
    noise_and_distortion = power[in_band & ~signal_mask].sum()
    noise = power[in_band & ~signal_mask & ~harmonic_mask].sum()
    harmonics = power[in_band & harmonic_mask].sum()
    # a spur is judged by its Hann main lobe, three bins
    outside = np.where(in_band & ~signal_mask, power, 0.0)
    spur = np.convolve(outside, np.ones(3), mode="same").max()
    if noise <= 0 or spur <= 0:
        raise MeasureError("no noise in the band")
    return Figures(
        sndr_db=10 * np.log10(signal / noise_and_distortion),
        snr_db=10 * np.log10(signal / noise),
        sfdr_db=10 * np.log10(signal / spur),
        signal_dbfs=10 * np.log10(signal / FULL_SCALE_POWER),
        noise_power=noise_and_distortion,
        harmonic_power=harmonics,
    )


def peak(sweep):
    """(amplitude, SNDR) of the highest SNDR in a sweep of (amplitude, SNDR) pairs."""
    sweep = list(sweep)
    if not sweep:
        raise MeasureError("empty amplitude sweep")
    for amplitude, sndr in sweep:
        if not (np.isfinite(amplitude) and np.isfinite(sndr)):
            raise MeasureError(f"sweep point ({amplitude}, {sndr}) is not finite")
    return max(sweep, key=lambda point: point[1])


# ---------------------------------------------------------------------------
# Quantizer gain and noise transfer
# ---------------------------------------------------------------------------

def quantizer_gain(v2, codes):
    """Least-squares gain from the quantizer's input to its code."""
    v2 = np.asarray(v2, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if v2.shape != codes.shape or v2.size == 0:
        raise MeasureError(f"{v2.size} states against {codes.size} codes")
    energy = np.dot(v2, v2)
    if energy <= 0:
        raise MeasureError("the quantizer input never moves")
    return float(np.dot(v2, codes) / energy)


def ntf_denominator(gain):
    """(a1, a2) of NTF = (1 - z^-1)^2 / (1 + a1 z^-1 + a2 z^-2) at a quantizer gain.

    The loop of coefficients 1/2 gives v2 = ... - z^-1 (2 - z^-1) / (4 (1 - z^-1)^2) y.
    """
    return gain / 2 - 2, 1 - gain / 4


def ntf_gain(gain, frequency_hz, sample_rate=5.12e6):
    """|NTF| at a frequency for a quantizer gain."""
    a1, a2 = ntf_denominator(gain)
    z = np.exp(-2j * np.pi * np.asarray(frequency_hz) / sample_rate)
    return np.abs((1 - z) ** 2 / (1 + a1 * z + a2 * z**2))
