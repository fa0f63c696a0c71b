# ---------------------------------------------------------------------------
# codes.py    Quantizer codes, mean code and power from a transient
# ---------------------------------------------------------------------------

import numpy as np

from vensig.wrdata import MeasureError


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def rising_edges(time, signal, threshold, after=0.0):
    """Times where signal rises through threshold, by linear interpolation."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    return crossing[crossing > after]


def sample_codes(time, clk_bit, q_high, q_low, vdd, after=0.0, margin=0.2):
    """Three-level codes y = q_high + q_low - 1 at each rising clk_bit edge.

    A bit that is not within margin*vdd of a rail at the edge raises, since a
    metastable or slow latch would otherwise be read as a clean code.
    """
    edges = rising_edges(time, clk_bit, vdd / 2, after)
    if edges.size == 0:
        raise MeasureError("no rising clk_bit edge")
    high = np.interp(edges, time, q_high) / vdd
    low = np.interp(edges, time, q_low) / vdd
    for name, level in (("q_high", high), ("q_low", low)):
        bad = np.nonzero((level > margin) & (level < 1 - margin))[0]
        if bad.size:
            raise MeasureError(f"{name} undecided at clk_bit edge {bad[0]} "
                               f"({level[bad[0]] * vdd:.3f} V)")
    return (high > 0.5).astype(int) + (low > 0.5).astype(int) - 1, edges


def mean_error(codes, xin, first=32, count=256):
    """Mean of codes[first:first+count] and its distance from xin, in FS."""
    codes = np.asarray(codes)
    if codes.size < first + count:
        raise MeasureError(f"{codes.size} codes, {first + count} needed")
    if not np.all(np.isin(codes, (-1, 0, 1))):
        raise MeasureError("codes outside -1, 0, +1")
    mean = codes[first:first + count].mean()
    return mean, abs(mean - xin)


def before_strobe(time, strobe, edges, signals, threshold, lead=1e-9):
    """Each signal lead seconds before the last strobe rise ahead of each edge.

    The comparators kick back onto v2 as the strobe rises, so v2 is read just
    before it. An edge with no strobe rise since the previous edge raises.
    """
    rises = rising_edges(time, strobe, threshold)
    if rises.size == 0:
        raise MeasureError("no rising strobe edge")
    index = np.searchsorted(rises, edges) - 1
    if np.any(index < 0):
        raise MeasureError("a code edge comes before the first strobe")
    taken = rises[index]
    previous = np.concatenate(([-np.inf], edges[:-1]))
    if np.any(taken <= previous):
        missing = np.flatnonzero(taken <= previous)[0]
        raise MeasureError(f"no strobe between code edges {missing - 1} and {missing}")
    return [np.interp(taken - lead, time, signal) for signal in signals]


def crossings(time, signal, threshold):
    """Times where signal passes threshold either way, by linear interpolation."""
    above = signal > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def late_flips(time, edges, strobe, bits, threshold):
    """Changes of any bit after each code edge and before the next strobe rise.

    A bit is taken at its code edge, and only the next strobe may change it.
    The last edge's window runs to the end of the trace.
    """
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in [strobe, *bits]]
    # ngspice may write a breakpoint's time twice, so equal times are kept
    if time.size < 2 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(time)):
        raise MeasureError("time runs backwards or is not a trace")
    if not bits:
        raise MeasureError("no bit trace")
    for trace in traces:
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise MeasureError("a trace differs from time in length or holds a non-number")
    if edges.size == 0:
        raise MeasureError("no code edge")
    if np.any(edges < time[0]) or np.any(edges > time[-1]) or np.any(np.diff(edges) <= 0):
        raise MeasureError("code edges outside the trace or out of order")

    rises = rising_edges(time, traces[0], threshold)
    following = np.searchsorted(rises, edges, side="right")
    closes = np.where(following < rises.size, rises[np.minimum(following, rises.size - 1)],
                      time[-1])
    count = 0
    for trace in traces[1:]:
        changes = crossings(time, trace, threshold)
        for start, stop in zip(edges, closes):
            count += int(np.count_nonzero((changes > start) & (changes < stop)))
    return count


def common_mode_error(positive, negative, reference):
    """Largest |(positive + negative) / 2 - reference|."""
    values = 0.5 * (np.asarray(positive) + np.asarray(negative)) - np.asarray(reference)
    if values.size == 0:
        raise MeasureError("no common-mode sample")
    return float(np.max(np.abs(values)))


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------

def average_power(time, volts, source_current, start, stop):
    """Mean power delivered by a source over [start, stop].

    ngspice gives a voltage source's current flowing into its + terminal, so
    a source that delivers power has a negative current.
    """
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(grid, time, volts) * np.interp(grid, time, source_current)
    return np.trapezoid(power, grid) / (stop - start)


# ---------------------------------------------------------------------------
# Decimator words
# ---------------------------------------------------------------------------

def decimator_words(time, valid, bits, high, hold):
    """Signed words read hold seconds after each rise of valid.

    bits runs from the most significant bit down, each a trace between 0 and
    high. A bit that is not within a fifth of high of either level raises.
    """
    if len(bits) == 0:
        raise MeasureError("no word bits")
    rises = rising_edges(time, valid, high / 2)
    if rises.size and rises[-1] + hold > time[-1]:
        raise MeasureError("the last valid pulse ends after the run")
    words = []
    for rise in rises:
        levels = np.array([np.interp(rise + hold, time, bit) for bit in bits]) / high
        undecided = np.nonzero((levels > 0.2) & (levels < 0.8))[0]
        if undecided.size:
            raise MeasureError(f"word bit {len(bits) - 1 - undecided[0]} undecided "
                               f"at {rise * 1e6:.3f} us")
        value = 0
        for level in levels:
            value = 2 * value + int(level > 0.5)
        if levels[0] > 0.5:
            value -= 1 << len(bits)
        words.append(value)
    return words


def word_differences(words, expected):
    """Words that differ from expected, a missing or extra word counting once."""
    shared = min(len(words), len(expected))
    differing = sum(1 for a, b in zip(words[:shared], expected[:shared]) if a != b)
    return differing + abs(len(words) - len(expected))
