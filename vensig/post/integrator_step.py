# ---------------------------------------------------------------------------
# integrator_step.py    Settling figures of the integrator step bench
# ---------------------------------------------------------------------------

import os

from vensig.codes import MeasureError
from vensig.settling import long_phase_steps, worst

# The bench runs level +1 first (step -0.4 V), then level -1 (step +0.4 V).
EXPECTED_STEPS = 2


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("integrator_step: SIGNOFF_DIR is not set")
    try:
        steps = long_phase_steps(os.path.join(folder, "step.txt"))
    except MeasureError as error:
        raise SystemExit(f"integrator_step: {error}")
    if len(steps) != EXPECTED_STEPS:
        raise SystemExit(f"integrator_step: {len(steps)} long phases, {EXPECTED_STEPS} expected")

    print(f"settle_ns = {worst(steps).settle_time * 1e9:.3f}")
    print(f"step_v = {steps[0].step:.5f}")


if __name__ == "__main__":
    main()
