# ---------------------------------------------------------------------------
# ota2_loop.py    Phase margins of the ota2_loop bench
# ---------------------------------------------------------------------------

import os
import sys

from vensig.phase_margin import crossover
from vensig.post.ota_loop import common_mode_loop, differential_loop


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("ota2_loop: SIGNOFF_DIR is not set")
    try:
        frequency, loop_gain = differential_loop(folder)
        ugf_dm, pm_dm = crossover(frequency, loop_gain)
        frequency, loop_gain = differential_loop(folder, "hold")
        ugf_hold, pm_hold = crossover(frequency, loop_gain)
        cm = {}
        for network in ("integrate", "level0", "reset"):
            frequency, loop_gain = common_mode_loop(folder, network)
            cm[network] = crossover(frequency, loop_gain)
    except ValueError as error:
        raise SystemExit(f"ota2_loop: {error}")

    print(f"pm_dm_deg = {pm_dm:.2f}")
    print(f"ugf_dm_mhz = {ugf_dm / 1e6:.3f}")
    print(f"pm_dm_hold_deg = {pm_hold:.2f}")
    print(f"ugf_dm_hold_mhz = {ugf_hold / 1e6:.3f}")
    # DAC level +-1 and level 0 differ for common mode: the smaller margin
    # is the row's
    worst = min(cm["integrate"], cm["level0"], key=lambda pair: pair[1])
    print(f"pm_cm_deg = {worst[1]:.2f}")
    print(f"ugf_cm_mhz = {worst[0] / 1e6:.3f}")
    print(f"pm_cm_reset_deg = {cm['reset'][1]:.2f}")
    print(f"ugf_cm_reset_mhz = {cm['reset'][0] / 1e6:.3f}")
    for network, (ugf, margin) in cm.items():
        print(f"ota2_loop: {network} network {margin:.2f} deg at {ugf / 1e6:.3f} MHz", file=sys.stderr)


if __name__ == "__main__":
    main()
