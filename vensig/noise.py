# ---------------------------------------------------------------------------
# noise.py    OTA1 noise from an ngspice .noise rawfile
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from vensig.wrdata import MeasureError

TOTAL = "onoise_spectrum"
REFERRED = "inoise_spectrum"
FLICKER_SUFFIXES = (".1overf", "_1overf")


@dataclass
class Split:
    frequency: np.ndarray       # Hz
    output: np.ndarray          # V^2/Hz at the output, every source
    flicker: np.ndarray         # V^2/Hz at the output, 1/f sources
    switches: np.ndarray        # V^2/Hz at the output, the bench's switch resistors
    gain: np.ndarray            # |output / input-referred| squared

    @property
    def thermal(self):
        """Output density of the OTA's and bias's thermal sources."""
        return np.maximum(self.output - self.flicker - self.switches, 1e-40)


@dataclass
class Flicker:
    coefficient: float          # V^2 at 1 Hz, input-referred
    exponent: float


# ---------------------------------------------------------------------------
# Rawfile
# ---------------------------------------------------------------------------

def read_raw(path):
    """Real vectors of an ngspice ASCII rawfile, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no variable or point count") from error
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, a noise spectrum is real")

    names = [line.split()[1] for line in lines[index + 1:index + 1 + count]]
    index += 1 + count
    if len(names) != count or index >= len(lines) or not lines[index].startswith("Values:"):
        raise MeasureError(f"{path}: garbled variable list")

    numbers = " ".join(lines[index + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def split(vectors, switches=()):
    """Output densities (every source, flicker, the named switch resistors) and the noise gain.

    The switch resistors stand for the switches' on-resistance, whose noise
    is the kT/C term of the model, so it is kept out of the OTA's thermal
    noise.
    """
    for name in ("frequency", TOTAL, REFERRED):
        if name not in vectors:
            raise MeasureError(f"no vector {name}")
    frequency = vectors["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")
    flicker_names = [name for name in vectors if name.endswith(FLICKER_SUFFIXES)]
    if not flicker_names:
        raise MeasureError("no flicker sources: the per-source densities were not written")
    output = vectors[TOTAL] ** 2
    flicker = sum(vectors[name] ** 2 for name in flicker_names)
    missing = [name for name in switches if f"onoise_{name}" not in vectors]
    if missing:
        raise MeasureError(f"no noise of {', '.join(missing)}")
    switch = sum((vectors[f"onoise_{name}"] ** 2 for name in switches), np.zeros(frequency.size))
    referred = vectors[REFERRED] ** 2
    if np.any(referred <= 0):
        raise MeasureError("input-referred density of zero")
    if np.any(flicker > output * (1 + 1e-6)):
        raise MeasureError("flicker density above the total")
    return Split(frequency, output, flicker, switch, output / referred)


def contributors(vectors, frequency_hz, count=5):
    """Largest flicker sources (name, input-referred V^2/Hz) at one frequency."""
    parts = split(vectors)
    point = int(np.argmin(np.abs(parts.frequency - frequency_hz)))
    flicker = [(name, vectors[name][point] ** 2 / parts.gain[point])
               for name in vectors if name.endswith(FLICKER_SUFFIXES)]
    return sorted(flicker, key=lambda pair: -pair[1])[:count]


def resistor_noise(vectors, prefix, frequency_hz):
    """Thermal output density (V^2/Hz) of each resistor body under prefix at one frequency.

    ngspice can leave a poly resistor silent in .noise, so a body with no
    thermal noise, or none found at all, raises.
    """
    frequency = vectors.get("frequency")
    if frequency is None:
        raise MeasureError("no vector frequency")
    point = int(np.argmin(np.abs(frequency - frequency_hz)))
    bodies = {name[len("onoise_"):-len("_thermal")]: vectors[name][point] ** 2
              for name in vectors
              if name.startswith(f"onoise_r.{prefix}") and name.endswith(".rbody_thermal")}
    if not bodies:
        raise MeasureError(f"no poly resistor body under {prefix} in the noise run")
    silent = [name for name, value in bodies.items() if not value > 0]
    if silent:
        raise MeasureError(f"poly resistors without thermal noise: {', '.join(sorted(silent))}")
    return bodies


# ---------------------------------------------------------------------------
# Integrals
# ---------------------------------------------------------------------------

def integrate(frequency, density, low, high):
    """Integral of a density from low to high, log-log interpolated."""
    slack = 1e-9
    if not frequency[0] * (1 - slack) <= low < high <= frequency[-1] * (1 + slack):
        raise MeasureError(f"{low} to {high} Hz is outside the run's {frequency[0]} to {frequency[-1]} Hz")
    if np.any(density <= 0):
        raise MeasureError("density of zero or below")
    grid = np.clip(np.geomspace(low, high, 2000), frequency[0], frequency[-1])
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(np.trapezoid(values, grid))


def input_referred(parts, low, high):
    """In-band (thermal, flicker) power at the input, V^2."""
    flicker = parts.flicker / parts.gain
    thermal = parts.thermal / parts.gain
    return integrate(parts.frequency, thermal, low, high), integrate(parts.frequency, flicker, low, high)


def flicker_fit(parts, low, high):
    """Coefficient and exponent of the input-referred flicker density over a band."""
    band = (parts.frequency >= low) & (parts.frequency <= high)
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"fewer than three points from {low} to {high} Hz")
    density = parts.flicker[band] / parts.gain[band]
    if np.any(density <= 0):
        raise MeasureError("flicker density of zero")
    slope, intercept = np.polyfit(np.log(parts.frequency[band]), np.log(density), 1)
    return Flicker(float(np.exp(intercept)), float(-slope))


def sampled_thermal(summing, sampling, parasitic):
    """Thermal variance a period at the loop input, V^2, from the summing node's density.

    The charge left on Ci at the end of the integrating phase is off by
    (Cs + Cp) times the summing node's noise, which is Cs times the input's.
    """
    if sampling <= 0 or parasitic < 0:
        raise MeasureError(f"capacitors {sampling} and {parasitic}")
    total = integrate(summing.frequency, summing.thermal, summing.frequency[0], summing.frequency[-1])
    return total * ((sampling + parasitic) / sampling) ** 2
