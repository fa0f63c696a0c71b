# ---------------------------------------------------------------------------
# integrator_release.py    Release figures of the integrator_release bench
# ---------------------------------------------------------------------------

import os

from vensig.release import release_excursions
from vensig.wrdata import MeasureError


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("integrator_release: SIGNOFF_DIR is not set")
    try:
        v1, v2 = release_excursions(os.path.join(folder, "release.txt"))
    except MeasureError as error:
        raise SystemExit(f"integrator_release: {error}")

    print(f"release_cm_mv = {1000 * max(v1, v2):.3f}")
    print(f"release_cm_v1_mv = {1000 * v1:.3f}")
    print(f"release_cm_v2_mv = {1000 * v2:.3f}")


if __name__ == "__main__":
    main()
