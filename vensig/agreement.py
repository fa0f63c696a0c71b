# ---------------------------------------------------------------------------
# agreement.py    Model against the transistors on one run
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from vensig import model
from vensig.wrdata import MeasureError


HORIZON = 8     # periods replayed from each measured state


@dataclass(frozen=True)
class Agreement:
    model_mean: float       # FS, the model's own codes
    model_error: float      # FS, |model mean - transistor mean|
    state_error: float      # FS, RMS of v2 against the replay
    v1_error: float         # FS, RMS of v1 against the replay


def checked(name, values, count):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise MeasureError(f"{name}: {values.size} values for {count} codes")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: a value is not finite")
    return values


def compare(x, codes, v1, v2, params, first, count, horizon=HORIZON):
    """Model mean code and replayed states against the transistors' codes and states.

    x, v1 and v2 are in FS, one a code; v1 and v2 are read just before each
    strobe. The model decides its own codes from x for the mean. The replay
    starts from the transistors' v1 and v2 at each code from first on and
    runs horizon periods on the same input and codes, noise off; the errors
    after every one of those periods count.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < first + count or codes.size < first + horizon + 1:
        raise MeasureError(f"{codes.size} codes, {max(first + count, first + horizon + 1)} needed")
    if not np.all(np.isin(codes, (-1, 0, 1))):
        raise MeasureError("codes outside -1, 0, +1")
    x = checked("input", x, codes.size)
    v1 = checked("v1", v1, codes.size)
    v2 = checked("v2", v2, codes.size)

    decided, _, _ = model.run(x, params)
    model_mean = float(decided[first:first + count].mean())
    measured_mean = float(codes[first:first + count].mean())

    # A replay of the whole run from zero would integrate every offset
    # twice: 1e-4 FS a period in integrator 1 moves v2 by about 4 FS in 400
    # periods. Each replay therefore starts from the measured states, and
    # every length from one period to horizon counts, because at +0.25 FS
    # the codes repeat every eight periods and an error in Ci2 cancels over
    # exactly one cycle.
    errors1, errors2 = [], []
    for start in range(first, codes.size - horizon):
        window = slice(start, start + horizon + 1)
        replay1, replay2 = model.replay(x[window], codes[window].astype(int), params,
                                        (v1[start], v2[start]))
        errors1.extend(v1[start + 1:start + horizon + 1] - replay1[1:])
        errors2.extend(v2[start + 1:start + horizon + 1] - replay2[1:])
    state = float(np.sqrt(np.mean(np.square(errors2))))
    state1 = float(np.sqrt(np.mean(np.square(errors1))))
    return Agreement(model_mean, abs(model_mean - measured_mean), state, state1)
