# ---------------------------------------------------------------------------
# release.py    Output common mode of the integrators after reset
# ---------------------------------------------------------------------------

import numpy as np

from vensig.settling import crossings
from vensig.wrdata import MeasureError, read_columns

# one modulator period, two periods of the 10.24 MHz clk
PERIOD = 2 * 97.65625e-9
PERIODS = 20


def release_time(time, reset):
    """The one falling edge of the reset line, at its 50% level.

    The line may rise with the supply at start-up, but never after the
    release.
    """
    low, high = reset.min(), reset.max()
    if high - low <= 0:
        raise MeasureError("the reset line never switches")
    falls = crossings(time, reset, (low + high) / 2, rising=False)
    rises = crossings(time, reset, (low + high) / 2, rising=True)
    if len(falls) != 1:
        raise MeasureError(f"{len(falls)} releases of reset, one expected")
    if np.any(rises > falls[0]):
        raise MeasureError("reset asserted again after the release")
    return falls[0]


def largest_excursion(time, common_mode, reference, start, span):
    """Largest |common_mode - reference| from start through start + span."""
    if time[-1] < start + span:
        raise MeasureError(f"the run ends {(start + span - time[-1]) * 1e9:.1f} ns before the window does")
    window = (time >= start) & (time <= start + span)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no time points in the window")
    return float(np.max(np.abs(common_mode[window] - reference[window])))


def release_excursions(path, periods=PERIODS, period=PERIOD):
    """Largest common-mode excursion of v1 and v2 from the release on, in V."""
    time, v1, v2, common, reset = read_columns(path, ["time", "v1_cm", "v2_cm", "common", "reset"])
    start = release_time(time, reset)
    span = periods * period
    return (largest_excursion(time, v1, common, start, span),
            largest_excursion(time, v2, common, start, span))
