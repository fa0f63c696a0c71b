# ---------------------------------------------------------------------------
# settling.py    Integrator step settling from a transient
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from vensig.wrdata import MeasureError, read_columns


@dataclass
class Step:
    start: float
    settle_time: float
    step: float
    final: float


# ---------------------------------------------------------------------------
# Phases
# ---------------------------------------------------------------------------

def crossings(time, signal, threshold, rising):
    """Times where signal passes threshold in one direction, interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def high_intervals(time, phase, min_length=0.0):
    """(rise, fall) of each complete high pulse of a phase, at its 50% level."""
    low, high = phase.min(), phase.max()
    if high - low <= 0:
        raise MeasureError("the phase never switches")
    threshold = (low + high) / 2
    rises = crossings(time, phase, threshold, rising=True)
    falls = crossings(time, phase, threshold, rising=False)
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise >= min_length:
            intervals.append((rise, later[0]))
    return intervals


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settle(time, signal, start, end, tolerance=1e-3, before=(10e-9, 3e-9),
           final_window=(30e-9, 5e-9)):
    """Settling of the step that begins at start, inside the phase [start, end].

    The initial value is the mean over before = (from, to) ahead of start, and
    the final value the mean over final_window = (from, to) ahead of end. The
    settling time runs from start to the last exit from the band of
    tolerance * |step| around the final value.
    """
    def mean_over(first, last):
        window = (time >= first) & (time <= last)
        if not np.any(window):
            raise MeasureError(f"no samples from {first:.4g} s to {last:.4g} s")
        return signal[window].mean()

    initial = mean_over(start - before[0], start - before[1])
    final = mean_over(end - final_window[0], end - final_window[1])
    step = final - initial
    band = tolerance * abs(step)
    if band == 0:
        raise MeasureError("no step")

    inside = (time >= start) & (time <= end - final_window[1])
    phase_time, phase_signal = time[inside], signal[inside]
    outside = np.abs(phase_signal - final) > band
    if not np.any(outside):
        return Step(start, 0.0, step, final)
    last = np.nonzero(outside)[0][-1]
    if last == outside.size - 1:
        raise MeasureError(f"the step at {start:.4g} s never enters its band")

    t0, t1 = phase_time[last], phase_time[last + 1]
    e0 = abs(phase_signal[last] - final)
    e1 = abs(phase_signal[last + 1] - final)
    exit_time = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    return Step(start, exit_time - start, step, final)


def worst(steps):
    """The step that settles last."""
    if not steps:
        raise MeasureError("no step to judge")
    return max(steps, key=lambda step: step.settle_time)


def long_phase_steps(path, min_length=300e-9, tolerance=1e-3):
    """Settle every phase-2 pulse longer than min_length in a wrdata file."""
    time, output, phase = read_columns(path, ["time", "v1", "phase2"])
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    intervals = high_intervals(time, phase, min_length)
    if not intervals:
        raise MeasureError(f"{path}: no phase 2 of at least {min_length * 1e9:.0f} ns")
    return [settle(time, output, rise, fall, tolerance) for rise, fall in intervals]
