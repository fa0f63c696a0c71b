# ---------------------------------------------------------------------------
# integrator_step.py    Settling figures of the integrator step benches
# ---------------------------------------------------------------------------

import os
import sys

from vensig.codes import MeasureError
from vensig.settling import long_phase_steps, worst

# Long phases of each bench in order, with the step each must show: the
# locked 0.4 V steps of DAC levels +1 and -1, and the largest in-loop steps,
# input at +-0.95 FS against the opposite level.
EXPECTED = {
    "step": (-0.4, +0.4),
    "large": (+0.78, -0.78),
}
TOLERANCE = 0.1


def checked(steps, expected):
    """The steps, each checked against its expected size and sign."""
    if len(steps) != len(expected):
        raise MeasureError(f"{len(steps)} long phases, {len(expected)} expected")
    for number, (step, size) in enumerate(zip(steps, expected)):
        if abs(step.step - size) > TOLERANCE * abs(size):
            raise MeasureError(f"long phase {number + 1} stepped {step.step:+.4f} V, "
                               f"{size:+.2f} V expected")
    return steps


def main(arguments):
    kind = arguments[0] if arguments else "step"
    if kind not in EXPECTED:
        raise SystemExit(f"integrator_step: unknown bench kind '{kind}'")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("integrator_step: SIGNOFF_DIR is not set")
    try:
        steps = checked(long_phase_steps(os.path.join(folder, "step.txt")), EXPECTED[kind])
    except MeasureError as error:
        raise SystemExit(f"integrator_step: {error}")

    print(f"settle_ns = {worst(steps).settle_time * 1e9:.3f}")
    print(f"step_v = {max(abs(step.step) for step in steps):.5f}")


if __name__ == "__main__":
    main(sys.argv[1:])
