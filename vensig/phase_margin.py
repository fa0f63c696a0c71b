# ---------------------------------------------------------------------------
# phase_margin.py    Loop-gain crossover, phase margin and Tian combination
# ---------------------------------------------------------------------------

import numpy as np


def complex_column(columns, stem):
    return columns[f"{stem}_re"] + 1j * columns[f"{stem}_im"]


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def tian_loop_gain(t_voltage, t_current):
    """Combine the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2).

    Tv = -v_return / v_forward with a series voltage injection, and
    Ti = i_return / i_forward with a shunt current injection, each current
    flowing into its side of the break.
    """
    t_voltage = np.asarray(t_voltage, dtype=complex)
    t_current = np.asarray(t_current, dtype=complex)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def crossover(frequency, loop_gain):
    """First frequency where |T| falls through 1, and the phase margin there.

    T is the loop gain with negative feedback counted in it, so T is positive
    at low frequency and the margin is 180 deg plus its phase. The phase is
    unwrapped from the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("non-finite frequency or loop gain")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rising")

    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    if magnitude_db[0] <= 0:
        raise ValueError("loop gain starts at or below 1: no crossover")
    if loop_gain[0].real <= 0:
        raise ValueError("loop gain is not positive at the lowest frequency: wrong sign or positive feedback")
    below = np.nonzero(magnitude_db <= 0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls through 1")
    upper = below[0]
    lower = upper - 1

    log_frequency = np.log10(frequency)
    share = magnitude_db[lower] / (magnitude_db[lower] - magnitude_db[upper])
    log_crossing = log_frequency[lower] + share * (log_frequency[upper] - log_frequency[lower])
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at_crossing = phase_deg[lower] + share * (phase_deg[upper] - phase_deg[lower])
    return 10 ** log_crossing, 180 + phase_at_crossing
