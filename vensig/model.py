# ---------------------------------------------------------------------------
# model.py    Behavioural model of the Vensig loop
# ---------------------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

VREF = 0.8
SAMPLE_RATE = 5.12e6
MIM_DENSITY = 2e-15     # F/um^2, sw_cap_mim_ca of the kit


@dataclass(frozen=True)
class Settling:
    """Integrator 1's step response: one pole of time constant tau behind a slew limit."""
    tau: float                  # s
    slew_rate: float = np.inf   # V/s, differential output
    window: float = 91e-9       # s, integrating phase


@dataclass(frozen=True)
class Flicker:
    """OTA1 flicker noise, one-sided density coefficient / f^exponent, input-referred."""
    coefficient: float          # V^2 at 1 Hz
    exponent: float = 1.0


@dataclass(frozen=True)
class Parameters:
    """Loop parameters; a term set to None is left out of the loop."""
    cs1: float = 1.5e-12
    ci1: float = 3.0e-12
    cs2: float = 0.25e-12
    cff: float = 0.25e-12
    ci2: float = 0.5e-12
    cp1: float = 0.0
    cp2: float = 0.0

    ota1_gain: float | None = None                  # V/V
    ota2_gain: float | None = None                  # V/V
    settling: Settling | None = None
    temperature: float | None = None                # C, kT/C noise of every sampling capacitor
    ota_thermal: float | None = None                # V^2 a period at the input
    ota_flicker: Flicker | None = None
    thresholds: tuple[float, float] | None = None   # (high, low) in FS of v2


# ---------------------------------------------------------------------------
# Capacitor mismatch
# ---------------------------------------------------------------------------

def mismatched(params, matching, rng):
    """Parameters with every capacitor drawn from the kit's MIM matching.

    matching is the kit's area coefficient (relative sigma times sqrt(um^2)).
    Each side of a differential capacitor draws its own error and the loop
    sees the mean of the two sides.
    """
    drawn = {}
    for name in ("cs1", "ci1", "cs2", "cff", "ci2"):
        value = getattr(params, name)
        sigma = matching / np.sqrt(value / MIM_DENSITY)
        drawn[name] = value * (1 + sigma * rng.standard_normal(2).mean())
    return replace(params, **drawn)


# ---------------------------------------------------------------------------
# Integrator terms
# ---------------------------------------------------------------------------

def integrator_terms(sampling, integrating, parasitic, gain):
    """Pole and charge gain of a delaying SC integrator with a finite OTA gain.

    Charge conservation at the summing node, whose voltage is -vout/gain,
    gives vout[n+1] = pole vout[n] + charge_gain (sum of Cs u) / Ci.
    """
    if gain is None:
        return 1.0, 1.0
    held = 1 + (integrating + parasitic) / (integrating * gain)
    denominator = 1 + (integrating + parasitic + sampling) / (integrating * gain)
    return held / denominator, 1 / denominator


def settled(step, settling):
    """Output step reached after the integrating phase, in volts."""
    if settling is None or step == 0:
        return step
    size = abs(step)
    linear = settling.slew_rate * settling.tau
    if size <= linear:
        return step * (1 - np.exp(-settling.window / settling.tau))
    slewing = size / settling.slew_rate - settling.tau
    if slewing >= settling.window:
        return np.sign(step) * settling.slew_rate * settling.window
    left = linear * np.exp(-(settling.window - slewing) / settling.tau)
    return np.sign(step) * (size - left)


def settle_time(step, settling, tolerance=1e-3):
    """Time for a step (V) to come within tolerance of its size, under settling."""
    size = abs(step)
    linear = settling.slew_rate * settling.tau
    if size <= linear:
        return settling.tau * np.log(1 / tolerance)
    return size / settling.slew_rate - settling.tau + settling.tau * np.log(linear / (tolerance * size))


def fit_settling(small, large, window, tolerance=1e-3):
    """Settling of one pole and a slew limit through two (step V, settle time s) points.

    If the larger step settles no later than the smaller one, the OTA does
    not slew at these sizes and only the time constant is fitted.
    """
    (small_step, small_time), (large_step, large_time) = small, large
    small_step, large_step = abs(small_step), abs(large_step)
    if not 0 < small_step < large_step or small_time <= 0 or large_time <= 0:
        raise ValueError(f"settling points {small} and {large} do not fit a model")
    tau = small_time / np.log(1 / tolerance)
    if large_time <= small_time * (1 + 1e-3):
        return Settling(tau=max(small_time, large_time) / np.log(1 / tolerance), window=window)

    def excess(rate, tau):
        return settle_time(large_step, Settling(tau, rate, window), tolerance) - large_time

    # the large step slews; the small one may slew too, so tau is refitted
    for _ in range(50):
        low_rate = large_step / (large_time + tau)
        high_rate = large_step / tau
        if excess(low_rate, tau) * excess(high_rate, tau) > 0:
            raise ValueError(f"no slew rate fits {large_step} V in {large_time} s")
        rate = brentq(excess, low_rate, high_rate, args=(tau,), xtol=1.0)
        refit = brentq(lambda value: settle_time(small_step, Settling(value, rate, window), tolerance)
                       - small_time, small_time / 50, small_time)
        if abs(refit - tau) < 1e-15:
            break
        tau = refit
    return Settling(tau=tau, slew_rate=rate, window=window)


def quantize(v2, thresholds):
    high, low = thresholds if thresholds is not None else (0.25, -0.25)
    if v2 > high:
        return 1
    if v2 < low:
        return -1
    return 0


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def ktc_variances(params):
    """Per-period variance (FS^2) added at integrator 1's input, v1 and the feedforward.

    Each differential capacitor is sampled in both phases on both sides,
    so 4kT/C a period.
    """
    if params.temperature is None:
        return 0.0, 0.0, 0.0
    kt = BOLTZMANN * (params.temperature + CELSIUS)
    return tuple(4 * kt / capacitor / VREF**2 for capacitor in (params.cs1, params.cs2, params.cff))


def flicker_series(flicker, count, rng, sample_rate=SAMPLE_RATE):
    """Seeded time series (V) of one-sided density coefficient / f^exponent."""
    frequency = np.fft.rfftfreq(count, 1 / sample_rate)
    density = np.zeros_like(frequency)
    density[1:] = flicker.coefficient / frequency[1:] ** flicker.exponent
    # one-sided density into bin amplitudes of a real inverse FFT
    scale = np.sqrt(density * sample_rate * count / 4)
    spectrum = scale * (rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size))
    spectrum[0] = 0
    spectrum[-1] = 0
    return np.fft.irfft(spectrum, count)


def input_noise(params, count, rng):
    """OTA1 noise referred to the loop input, FS a period."""
    noise = np.zeros(count)
    if params.ota_thermal is not None:
        noise += np.sqrt(params.ota_thermal) * rng.standard_normal(count)
    if params.ota_flicker is not None:
        noise += flicker_series(params.ota_flicker, count, rng)
    return noise / VREF


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def run(x, params, rng=None, codes=None, initial=(0.0, 0.0)):
    """Loop states and codes a period from the initial v1 and v2; codes given are replayed, not decided."""
    x = np.asarray(x, dtype=float)
    count = x.size
    if codes is not None:
        codes = np.asarray(codes, dtype=int)
        if codes.size != count:
            raise ValueError(f"{codes.size} codes for {count} inputs")

    pole1, gain1 = integrator_terms(params.cs1, params.ci1, params.cp1, params.ota1_gain)
    pole2, gain2 = integrator_terms(params.cs2 + params.cff, params.ci2, params.cp2, params.ota2_gain)
    a1 = params.cs1 / params.ci1
    a2 = params.cs2 / params.ci2
    aff = params.cff / params.ci2

    # noise terms a period, all zero without a generator
    if rng is None:
        sampled1 = sampled2 = sampled_ff = np.zeros(count)
        ota = np.zeros(count)
    else:
        sigma1, sigma2, sigma_ff = np.sqrt(ktc_variances(params))
        sampled1 = sigma1 * rng.standard_normal(count)
        sampled2 = sigma2 * rng.standard_normal(count)
        sampled_ff = sigma_ff * rng.standard_normal(count)
        ota = input_noise(params, count, rng)

    v1 = np.zeros(count)
    v2 = np.zeros(count)
    y = np.zeros(count, dtype=int)
    state1, state2 = initial
    for n in range(count):
        v1[n], v2[n] = state1, state2
        y[n] = quantize(state2, params.thresholds) if codes is None else codes[n]

        target1 = pole1 * state1 + gain1 * a1 * (x[n] + sampled1[n] + ota[n] - y[n])
        step = settled((target1 - state1) * VREF, params.settling) / VREF
        next1 = state1 + step
        state2 = pole2 * state2 + gain2 * (a2 * (state1 + sampled2[n] - y[n])
                                           + aff * (x[n] + sampled_ff[n]))
        state1 = next1
    return y, v1, v2


def simulate(x_per_period, params, rng):
    """Codes, v1 and v2 (FS) a period for the input x (FS) a period."""
    return run(x_per_period, params, rng)


def replay(x_per_period, codes, params, initial=(0.0, 0.0)):
    """v1 and v2 (FS) a period for the given input and codes, noise off."""
    _, v1, v2 = run(x_per_period, params, None, codes, initial)
    return v1, v2


def window_term(v1, first, count):
    """Mean of codes first to first + count - 1 less a constant input, from v1's end states.

    The sum of the codes is count x - 2 (v1[first + count] - v1[first]) when
    integrator 1 is ideal.
    """
    v1 = np.asarray(v1, dtype=float)
    if first < 0 or count < 1 or first + count >= v1.size:
        raise ValueError(f"{v1.size} states, {first + count + 1} needed")
    return float(-2 * (v1[first + count] - v1[first]) / count)
