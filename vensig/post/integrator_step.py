# ---------------------------------------------------------------------------
# integrator_step.py    Settling figures of the integrator step bench
# ---------------------------------------------------------------------------

import os

from vensig.codes import MeasureError
from vensig.settling import long_phase_steps, worst

# Long phases of the bench in order, with the step each must show: the
# locked 0.4 V steps of DAC levels +1 and -1, then the largest in-loop
# steps, input at +-0.95 FS against the opposite level.
EXPECTED = (-0.4, +0.4, +0.78, -0.78)
TOLERANCE = 0.1


def split(steps):
    """Locked and largest steps, each checked against its expected size."""
    if len(steps) != len(EXPECTED):
        raise MeasureError(f"{len(steps)} long phases, {len(EXPECTED)} expected")
    for number, (step, expected) in enumerate(zip(steps, EXPECTED)):
        if abs(step.step - expected) > TOLERANCE * abs(expected):
            raise MeasureError(f"long phase {number + 1} stepped {step.step:+.4f} V, "
                               f"{expected:+.2f} V expected")
    return steps[:2], steps[2:]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("integrator_step: SIGNOFF_DIR is not set")
    try:
        locked, largest = split(long_phase_steps(os.path.join(folder, "step.txt")))
    except MeasureError as error:
        raise SystemExit(f"integrator_step: {error}")

    print(f"settle_ns = {worst(locked).settle_time * 1e9:.3f}")
    print(f"step_v = {abs(locked[0].step):.5f}")
    print(f"settle_large_ns = {worst(largest).settle_time * 1e9:.3f}")
    print(f"step_large_v = {max(abs(step.step) for step in largest):.5f}")


if __name__ == "__main__":
    main()
