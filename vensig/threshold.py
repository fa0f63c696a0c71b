# ---------------------------------------------------------------------------
# threshold.py    Comparator thresholds from swept decisions
# ---------------------------------------------------------------------------

import numpy as np

from vensig import wrdata


def read_table(path):
    """Read the decision table, whose first column is time."""
    table = wrdata.read_table(path)
    if np.any(np.diff(next(iter(table.values()))) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return table


def crossings(time, signal, level, direction):
    """Interpolated times where signal crosses level, rising (+1) or falling (-1)."""
    above = signal > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobe_pulses(time, strobe, level):
    """Rise and fall times of each complete strobe pulse."""
    rises = crossings(time, strobe, level, +1)
    falls = crossings(time, strobe, level, -1)

    # each rise pairs with the first fall after it
    following = np.searchsorted(falls, rises, side="right")
    complete = following < falls.size
    rises = rises[complete]
    falls = falls[following[complete]]
    if rises.size == 0:
        raise ValueError("no complete strobe pulse")
    return rises, falls


def decisions(time, strobe, level, inputs, bit, lead=0.0):
    """Input just before each strobe rise and the bit latched by the next fall.

    The input is read lead seconds ahead of the rise, so the comparator's
    kickback on its own input does not enter the record.
    """
    rises, falls = strobe_pulses(time, strobe, level)
    sampled_input = np.interp(rises - lead, time, inputs)
    sampled_bit = (np.interp(falls, time, bit) > level).astype(int)
    return sampled_input, sampled_bit


def late_flips(time, strobe, level, phase2, bits):
    """Count of decisions whose bits change after the strobe's fall.

    Each decision is watched from its strobe's fall to the end of the
    phase 2 that follows, the first fall of phase2 after it. bits is a list
    of bit waveforms, and a decision counts once however many of them change.
    """
    _, falls = strobe_pulses(time, strobe, level)
    ends = crossings(time, phase2, level, -1)
    following = np.searchsorted(ends, falls, side="right")
    if np.any(following >= ends.size):
        raise ValueError(f"no phase 2 ends after the strobe's fall at {falls[following >= ends.size][0]:.6g} s")
    ends = ends[following]
    if len(bits) == 0:
        raise ValueError("no bits to watch")

    flipped = np.zeros(falls.size, dtype=bool)
    for bit in bits:
        if bit.shape != time.shape:
            raise ValueError("a bit and time differ in length")
        held = np.interp(falls, time, bit) > level
        high = bit > level
        for index, (fall, end) in enumerate(zip(falls, ends)):
            inside = (time > fall) & (time <= end)
            ending = np.interp(end, time, bit) > level
            flipped[index] |= np.any(high[inside] != held[index]) or ending != held[index]
    return int(np.count_nonzero(flipped))


def find_threshold(inputs, bits, resolution):
    """Threshold, toggle spread and bracket of a decision that rises with the input.

    The threshold is the midpoint between the highest input decided 0 and
    the lowest decided 1. Where these overlap, the overlap is the spread;
    where they do not, the gap between them is the bracket. A bracket wider
    than resolution means that the search did not close on the threshold,
    which is an error.
    """
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits)
    if inputs.shape != bits.shape or inputs.size == 0:
        raise ValueError("inputs and bits differ in length or are empty")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits other than 0 and 1")

    zeros = inputs[bits == 0]
    ones = inputs[bits == 1]
    if zeros.size == 0 or ones.size == 0:
        raise ValueError("no transition in the sweep")
    if np.median(ones) < np.median(zeros):
        raise ValueError("the decision falls as the input rises")

    last_zero = zeros.max()
    first_one = ones.min()
    if first_one - last_zero > resolution:
        raise ValueError(f"no decision between {last_zero:.6g} and {first_one:.6g}")
    threshold = 0.5 * (last_zero + first_one)
    spread = max(0.0, last_zero - first_one)
    bracket = max(0.0, first_one - last_zero)
    return threshold, spread, bracket


def worst_error(thresholds, nominals):
    """Largest |threshold - nominal| over paired lists."""
    thresholds = np.asarray(thresholds, dtype=float)
    nominals = np.asarray(nominals, dtype=float)
    if thresholds.shape != nominals.shape or thresholds.size == 0:
        raise ValueError("thresholds and nominals differ in length or are empty")
    return float(np.max(np.abs(thresholds - nominals)))


def nearest_group(values, centres, tolerance):
    """Index of the nearest centre for each value; raises beyond tolerance."""
    values = np.asarray(values, dtype=float)
    centres = np.asarray(centres, dtype=float)
    distance = np.abs(values[:, None] - centres[None, :])
    group = np.argmin(distance, axis=1)
    if np.any(distance[np.arange(values.size), group] > tolerance):
        raise ValueError("a decision lies between the common-mode groups")
    return group


def decision_errors(inputs, high_bits, low_bits, threshold, margin):
    """Count of decisions off the ideal 1.5-bit code, away from both thresholds.

    The ideal is high = input > +threshold and low = input > -threshold.
    Decisions within margin of either threshold are not judged.
    """
    inputs = np.asarray(inputs, dtype=float)
    high_bits = np.asarray(high_bits)
    low_bits = np.asarray(low_bits)
    if not (inputs.shape == high_bits.shape == low_bits.shape) or inputs.size == 0:
        raise ValueError("inputs and bits differ in length or are empty")
    if not np.all(np.isin(high_bits, (0, 1)) & np.isin(low_bits, (0, 1))):
        raise ValueError("bits other than 0 and 1")
    if threshold <= margin:
        raise ValueError("margin covers the whole range between the thresholds")

    judged = (np.abs(inputs - threshold) > margin) & (np.abs(inputs + threshold) > margin)
    wrong = (high_bits != (inputs > threshold)) | (low_bits != (inputs > -threshold))
    return int(np.count_nonzero(judged & wrong))
