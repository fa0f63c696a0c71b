# ---------------------------------------------------------------------------
# ota_loop.py    Phase margins of the ota_loop bench
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from vensig.phase_margin import crossover, tian_loop_gain
from vensig.wrdata import read_columns


def differential_loop(folder, network="loop"):
    names = ["frequency", "vin_re", "vin_im", "vsum_re", "vsum_im"]
    columns = dict(zip(names, read_columns(os.path.join(folder, f"dm_{network}.txt"), names)))
    injected = columns["vin_re"] + 1j * columns["vin_im"]
    returned = columns["vsum_re"] + 1j * columns["vsum_im"]
    return columns["frequency"], -returned / injected


def common_mode_loop(folder, network):
    voltage_names = ["frequency", "vf_re", "vf_im", "vr_re", "vr_im"]
    current_names = ["frequency", "is_re", "is_im"]
    voltage = dict(zip(voltage_names, read_columns(
        os.path.join(folder, f"cm_{network}_v.txt"), voltage_names)))
    current = dict(zip(current_names, read_columns(
        os.path.join(folder, f"cm_{network}_i.txt"), current_names)))
    frequency = voltage["frequency"]
    if current["frequency"].shape != frequency.shape or not np.allclose(current["frequency"], frequency):
        raise ValueError(f"cm_{network}: the two injection runs have different frequencies")

    forward = voltage["vf_re"] + 1j * voltage["vf_im"]
    returned = voltage["vr_re"] + 1j * voltage["vr_im"]
    t_voltage = -returned / forward

    # 1 A is injected into the forward side; the series source carries the
    # share that flows into the return side.
    into_return = current["is_re"] + 1j * current["is_im"]
    into_forward = 1 - into_return
    if np.max(np.abs(into_forward)) < 1e-9:
        raise ValueError(f"cm_{network}: no current enters the error amplifier; the sensing net was not split")
    t_current = into_return / into_forward
    return frequency, tian_loop_gain(t_voltage, t_current)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("ota_loop: SIGNOFF_DIR is not set")
    try:
        frequency, loop_gain = differential_loop(folder)
        ugf_dm, pm_dm = crossover(frequency, loop_gain)
        frequency, loop_gain = differential_loop(folder, "hold")
        ugf_hold, pm_hold = crossover(frequency, loop_gain)
        cm = {}
        for network in ("integrate", "level0", "hold", "reset"):
            frequency, loop_gain = common_mode_loop(folder, network)
            cm[network] = crossover(frequency, loop_gain)
    except ValueError as error:
        raise SystemExit(f"ota_loop: {error}")

    print(f"pm_dm_deg = {pm_dm:.2f}")
    print(f"ugf_dm_mhz = {ugf_dm / 1e6:.3f}")
    print(f"pm_dm_hold_deg = {pm_hold:.2f}")
    print(f"ugf_dm_hold_mhz = {ugf_hold / 1e6:.3f}")
    # the integrate phase at DAC level +-1 and at level 0 differ for common
    # mode, so the smaller margin is the row's
    integrate = min(cm["integrate"], cm["level0"], key=lambda pair: pair[1])
    print(f"pm_cm_deg = {integrate[1]:.2f}")
    print(f"ugf_cm_mhz = {integrate[0] / 1e6:.3f}")
    print(f"pm_cm_hold_deg = {min(cm['hold'][1], cm['reset'][1]):.2f}")
    for network in ("integrate", "level0", "hold", "reset"):
        print(f"ota_loop: {network} network {cm[network][1]:.2f} deg at {cm[network][0] / 1e6:.3f} MHz",
              file=sys.stderr)


if __name__ == "__main__":
    main()
