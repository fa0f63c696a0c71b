# ---------------------------------------------------------------------------
# integrator_noise.py    OTA1 in-band noise from the noise deck
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from vensig import noise
from vensig.wrdata import MeasureError

BAND_LOW = 78.0
BAND_HZ = 20000.0
SWITCHES = ["rswtopp", "rswtopn", "rswdacp", "rswdacn", "rsw2p", "rsw2n", "rcs2top"]


def measure(folder):
    """(thermal, flicker) in-band input-referred power in V^2, and the resistor bodies."""
    raw = noise.read_raw(Path(folder) / "noise.raw")
    bodies = noise.resistor_noise(raw, "xdut.", 1e3)
    thermal, flicker = noise.input_referred(noise.split(raw, SWITCHES), BAND_LOW, BAND_HZ)
    return thermal, flicker, bodies


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("integrator_noise: SIGNOFF_DIR is not set")
    try:
        thermal, flicker, bodies = measure(folder)
    except MeasureError as error:
        raise SystemExit(f"integrator_noise: {error}")

    print(f"integrator_noise: .noise of integrator 1's integrate network, {BAND_LOW:g} Hz to "
          f"{BAND_HZ:g} Hz input-referred, an estimate; {len(bodies)} poly resistor bodies "
          "of OTA1 make thermal noise")
    print(f"flicker_uv = {1e6 * np.sqrt(flicker):.3f}")
    print(f"thermal_uv = {1e6 * np.sqrt(thermal):.3f}")


if __name__ == "__main__":
    main()
