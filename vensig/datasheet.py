# ---------------------------------------------------------------------------
# datasheet.py    Datasheet plots from a sign-off run
# ---------------------------------------------------------------------------

import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from vensig.wrdata import MeasureError

BENCH = "sndr"
FIGURE = "sndr_db"
TYPICAL = "tt"
LEVEL_DBFS = -6.0
TONE_HZ = 4.7e3
BAND_HZ = 20e3
LIMIT_DB = 76.0
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "vensig.limits.toml"

SPECTRUM = ("spectrum.txt", ("frequency_hz", "power_dbfs"))
SWEEP = ("sweep.txt", ("amplitude_dbfs", "sndr_db"))

# The tone may be moved to the nearest coherent bin, but a frequency axis
# scaled by two (a two-sided spectrum, a wrong sampling rate) must not pass.
TONE_TOLERANCE_HZ = 0.05 * TONE_HZ

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100


# ---------------------------------------------------------------------------
# Files of one run
# ---------------------------------------------------------------------------

def read_columns(path, columns):
    """Two named columns of a bench's text table, first column ascending."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline()
        names = tuple(header.lstrip("#").split())
        if not header.startswith("#") or names != columns:
            raise MeasureError(f"{path}: header '{header.strip()}', expected '# {' '.join(columns)}'")
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from error

    if rows.shape[0] < 2 or rows.shape[1] != len(columns):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, expected 2 or more of {len(columns)}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: {columns[0]} does not rise from row to row")
    return rows[:, 0], rows[:, 1]


def read_spectrum(folder):
    """One-sided output spectrum whose in-band peak is the test tone."""
    path = Path(folder) / SPECTRUM[0]
    frequency, power = read_columns(path, SPECTRUM[1])
    if frequency[0] < 0 or frequency[-1] <= BAND_HZ:
        raise MeasureError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, not 0 to beyond {BAND_HZ:g} Hz")
    peak_hz, _ = tone_peak(frequency, power)
    if abs(peak_hz - TONE_HZ) > TONE_TOLERANCE_HZ:
        raise MeasureError(f"{path}: largest in-band bin at {peak_hz:g} Hz, not at the {TONE_HZ:g} Hz tone")
    return frequency, power


def read_sweep(folder):
    return read_columns(Path(folder) / SWEEP[0], SWEEP[1])


def tone_peak(frequency, power):
    """Frequency and level of the largest bin above DC within the band."""
    inside = (frequency > 0) & (frequency <= BAND_HZ)
    if not np.any(inside):
        raise MeasureError("no bin between DC and the band edge")
    index = np.flatnonzero(inside)[np.argmax(power[inside])]
    return float(frequency[index]), float(power[index])


def read_figure(folder, name=FIGURE):
    """The one value that the bench printed as 'name = number'."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise MeasureError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from error
    if not np.isfinite(value):
        raise MeasureError(f"{path}: {name} = {found[0]} is not finite")
    return value


def read_verdict(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path}: missing, so {run} is not a sign-off run")
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no verdict ({error})") from error
    if not isinstance(verdict, str) or not verdict:
        raise MeasureError(f"{path}: verdict {verdict!r} is not a word")
    return verdict


def corner_names(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{limits}: no corner names ({error})") from error
    return corners


def corner_of(folder, corners):
    """The corner that a run folder's name starts with, the longest one."""
    name = Path(folder).name
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise MeasureError(f"{folder}: named after no corner of {', '.join(corners)}")
    return max(matches, key=len)


# ---------------------------------------------------------------------------
# Typical and worst corners
# ---------------------------------------------------------------------------

def sndr_points(run, corners):
    """Each corner's run folder of the sndr bench with its printed SNDR."""
    base = Path(run) / "spec" / BENCH
    folders = sorted(path for path in base.glob("*") if path.is_dir())
    if not folders:
        raise MeasureError(f"{base}: no run folders of the {BENCH} bench")

    points = {}
    for folder in folders:
        corner = corner_of(folder, corners)
        if corner in points:
            raise MeasureError(f"{base}: two run folders of corner {corner} ({points[corner]['folder'].name}, {folder.name})")
        points[corner] = {"folder": folder, "sndr_db": read_figure(folder)}
    return points


def typical_and_worst(points):
    """The typical corner and the corner of lowest SNDR (the first on a tie)."""
    if TYPICAL not in points:
        raise MeasureError(f"no run folder of the typical corner {TYPICAL}")
    worst = min(points, key=lambda corner: points[corner]["sndr_db"])
    return TYPICAL, worst


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def run_label(run, verdict):
    return f"run {run}, SIGNOFF {verdict}"


def trace_labels(points, typical, worst):
    if typical == worst:
        return [(typical, f"{typical}, typical and worst, SNDR {points[typical]['sndr_db']:.1f} dB")]
    return [(typical, f"{typical}, typical, SNDR {points[typical]['sndr_db']:.1f} dB"),
            (worst, f"{worst}, worst, SNDR {points[worst]['sndr_db']:.1f} dB")]


def save(figure, path, label):
    figure.savefig(path, dpi=DPI, metadata={"Title": label, "Software": None})


def plot_spectrum(points, traces, label, path):
    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN))
    axes = figure.subplots()
    lowest, highest = np.inf, 0.0
    for corner, text in traces:
        frequency, power = points[corner]["spectrum"]
        shown = frequency > 0
        axes.semilogx(frequency[shown], power[shown], linewidth=0.6, label=text)
        lowest, highest = min(lowest, frequency[shown][0]), max(highest, frequency[-1])

    axes.set_xlim(lowest, highest)
    axes.axvspan(lowest, BAND_HZ, color="0.9", zorder=0, label=f"{BAND_HZ / 1e3:g} kHz band")
    axes.axvline(BAND_HZ, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"Output spectrum, {LEVEL_DBFS:g} dBFS tone at {TONE_HZ / 1e3:g} kHz\n{label}", fontsize=10)
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    save(figure, path, label)


def plot_sndr_level(points, traces, label, path):
    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN))
    axes = figure.subplots()
    for corner, text in traces:
        amplitude, sndr = points[corner]["sweep"]
        axes.plot(amplitude, sndr, marker="o", markersize=3, linewidth=1.0, label=text)

    axes.plot([LEVEL_DBFS], [LIMIT_DB], marker="v", color="black", linestyle="none",
              label=f"limit {LIMIT_DB:g} dB at {LEVEL_DBFS:g} dBFS")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_title(f"SNDR against input level, {TONE_HZ / 1e3:g} kHz tone\n{label}", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    save(figure, path, label)


def make_plots(run, out, limits=LIMITS):
    """Write both datasheet plots of one sign-off run into the folder out."""
    verdict = read_verdict(run)
    points = sndr_points(run, corner_names(limits))
    typical, worst = typical_and_worst(points)
    traces = trace_labels(points, typical, worst)
    for corner, _ in traces:
        points[corner]["spectrum"] = read_spectrum(points[corner]["folder"])
        points[corner]["sweep"] = read_sweep(points[corner]["folder"])

    label = run_label(run, verdict)
    out = Path(out)
    spectrum_path, level_path = out / "datasheet_spectrum.png", out / "datasheet_sndr_level.png"
    plot_spectrum(points, traces, label, spectrum_path)
    plot_sndr_level(points, traces, label, level_path)
    return typical, worst, [spectrum_path, level_path]


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m vensig.datasheet RUN OUT (RUN a sign-off run folder, OUT the doc folder)")
    try:
        typical, worst, written = make_plots(arguments[0], arguments[1])
    except MeasureError as error:
        raise SystemExit(f"datasheet: {error}")
    print(f"datasheet: typical {typical}, worst {worst}, wrote {' and '.join(map(str, written))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
