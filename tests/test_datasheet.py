# ---------------------------------------------------------------------------
# test_datasheet.py    Datasheet plots from synthetic sndr runs
# ---------------------------------------------------------------------------

import functools
import io
import json
import struct

import numpy as np
import pytest

from vensig.datasheet import main, make_plots, read_spectrum, tone_peak
from vensig.wrdata import MeasureError

SAMPLE_HZ = 5.12e6
POINTS = 2 ** 16
BIN_HZ = SAMPLE_HZ / POINTS
TONE_BIN = 60
FOLDER = "{corner}_amplitude_dbfs_-6_band_hz_20000_tone_hz_4700"


def spectrum(scale=1.0, tone_dbfs=-6.0):
    """Noise shaped by the realised NTF with a tone on bin 60 (4687.5 Hz)."""
    frequency = np.arange(POINTS // 2 + 1) * BIN_HZ
    z = np.exp(-2j * np.pi * frequency / SAMPLE_HZ)
    ntf = (1 - z) ** 2 / (1 - z + 0.5 * z ** 2)
    random = np.random.default_rng(7)
    power = 20 * np.log10(np.abs(ntf) + 1e-9) - 110 + random.normal(0, 3, frequency.size)
    power[TONE_BIN] = tone_dbfs
    return frequency * scale, power


def write_table(path, header, columns):
    np.savetxt(path, np.column_stack(columns), header=header, comments="# ", fmt="%.6g")


@functools.cache
def spectrum_text():
    text = io.StringIO()
    np.savetxt(text, np.column_stack(spectrum()), header="frequency_hz power_dbfs", comments="# ", fmt="%.6g")
    return text.getvalue()


def write_point(run, corner, sndr_db):
    folder = run / "spec" / "sndr" / FOLDER.format(corner=corner)
    folder.mkdir(parents=True)
    (folder / "spectrum.txt").write_text(spectrum_text())
    amplitude = np.arange(-100.0, 1.0, 5.0)
    write_table(folder / "sweep.txt", "amplitude_dbfs sndr_db", (amplitude, sndr_db + 6 + amplitude))
    (folder / "command.log").write_text(f"noise_uv = 12.5\nsndr_db = {sndr_db}\nsnr_db = {sndr_db + 0.5}\n")
    return folder


@pytest.fixture
def run(tmp_path):
    """A sign-off run with the sndr bench at the four corners, ss_hot worst."""
    run = tmp_path / "run"
    run.mkdir()
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {}}))
    for corner, sndr_db in (("tt", 84.0), ("ss_cold", 81.0), ("ss_hot", 79.5), ("ff_cold", 83.0)):
        write_point(run, corner, sndr_db)
    return run


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# ---------------------------------------------------------------------------
# Tone and worst corner
# ---------------------------------------------------------------------------

def test_tone_found_at_its_bin_and_level(tmp_path):
    write_table(tmp_path / "spectrum.txt", "frequency_hz power_dbfs", spectrum())
    frequency, power = read_spectrum(tmp_path)
    peak_hz, peak_dbfs = tone_peak(frequency, power)
    assert peak_hz == pytest.approx(TONE_BIN * BIN_HZ)
    assert peak_dbfs == pytest.approx(-6.0)
    assert frequency.size == POINTS // 2 + 1


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_frequency_axis_off_by_two_fails(tmp_path, scale):
    write_table(tmp_path / "spectrum.txt", "frequency_hz power_dbfs", spectrum(scale))
    with pytest.raises(MeasureError, match="not at the 4700 Hz tone"):
        read_spectrum(tmp_path)


@pytest.mark.parametrize("hot, cold, worst", [(79.5, 81.0, "ss_hot"), (81.0, 79.5, "ss_cold")])
def test_worst_corner_is_the_lowest_sndr(tmp_path, hot, cold, worst):
    run = tmp_path / "run"
    run.mkdir()
    (run / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    for corner, sndr_db in (("tt", 84.0), ("ss_cold", cold), ("ss_hot", hot), ("ff_cold", 83.0)):
        write_point(run, corner, sndr_db)
    typical, found, _ = make_plots(run, tmp_path)
    assert (typical, found) == ("tt", worst)


def test_typical_alone_when_it_is_the_worst(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    write_point(run, "tt", 78.0)
    write_point(run, "ff_cold", 83.0)
    assert make_plots(run, tmp_path)[:2] == ("tt", "tt")


# ---------------------------------------------------------------------------
# Pictures
# ---------------------------------------------------------------------------

def test_pictures_are_small_and_name_the_run(run, tmp_path):
    typical, worst, written = make_plots(run, tmp_path)
    assert (typical, worst) == ("tt", "ss_hot")
    assert [path.name for path in written] == ["datasheet_spectrum.png", "datasheet_sndr_level.png"]
    for path in written:
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000
        assert f"run {run}, SIGNOFF OPEN".encode() in path.read_bytes()


def test_command_line_reports_a_missing_run(tmp_path):
    with pytest.raises(SystemExit, match="report.json: missing"):
        main([str(tmp_path / "nothing"), str(tmp_path)])


# ---------------------------------------------------------------------------
# Missing and garbled files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["spectrum.txt", "sweep.txt", "command.log"])
def test_missing_file_of_the_worst_corner_fails(run, tmp_path, name):
    (run / "spec" / "sndr" / FOLDER.format(corner="ss_hot") / name).unlink()
    with pytest.raises(MeasureError, match=f"{name}: missing"):
        make_plots(run, tmp_path)


def test_missing_report_fails(run, tmp_path):
    (run / "report.json").unlink()
    with pytest.raises(MeasureError, match="report.json: missing"):
        make_plots(run, tmp_path)


def test_run_without_sndr_bench_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    with pytest.raises(MeasureError, match="no run folders of the sndr bench"):
        make_plots(tmp_path, tmp_path)


def test_run_without_typical_corner_fails(run, tmp_path):
    folder = run / "spec" / "sndr" / FOLDER.format(corner="tt")
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    with pytest.raises(MeasureError, match="typical corner tt"):
        make_plots(run, tmp_path)


def test_folder_of_no_corner_fails(run, tmp_path):
    (run / "spec" / "sndr" / "xx_amplitude_dbfs_-6").mkdir()
    with pytest.raises(MeasureError, match="named after no corner"):
        make_plots(run, tmp_path)


GARBLED = [
    ("spectrum.txt", "# power_dbfs frequency_hz\n0 -100\n1 -90\n", "header"),
    ("spectrum.txt", "frequency_hz power_dbfs\n0 -100\n1 -90\n", "header"),
    ("spectrum.txt", "# frequency_hz power_dbfs\n0 -100\n78.125 abc\n", "could not convert"),
    ("spectrum.txt", "# frequency_hz power_dbfs\n0\n78.125\n", "columns"),
    ("spectrum.txt", "# frequency_hz power_dbfs\n0 -100\n", "1 rows"),
    ("spectrum.txt", "# frequency_hz power_dbfs\n0 -100\n4700 nan\n30000 -90\n", "not finite"),
    ("spectrum.txt", "# frequency_hz power_dbfs\n0 -100\n30000 -90\n4700 -6\n", "does not rise"),
    ("spectrum.txt", "# frequency_hz power_dbfs\n0 -100\n4700 -6\n19000 -90\n", "not 0 to beyond"),
    ("spectrum.txt", "", "header"),
    ("sweep.txt", "# sndr_db amplitude_dbfs\n-20 60\n-6 80\n", "header"),
    ("sweep.txt", "# amplitude_dbfs sndr_db\n-6 80\n-20 60\n", "does not rise"),
    ("sweep.txt", "# amplitude_dbfs sndr_db\n-20 60 1\n-6 80 1\n", "columns"),
    ("command.log", "snr_db = 80\n", "printed 0 times"),
    ("command.log", "sndr_db = 80\nsndr_db = 81\n", "printed 2 times"),
    ("command.log", "sndr_db = eighty\n", "not a number"),
    ("command.log", "sndr_db = nan\n", "not finite"),
]


@pytest.mark.parametrize("name, text, message", GARBLED)
def test_garbled_file_fails(run, tmp_path, name, text, message):
    (run / "spec" / "sndr" / FOLDER.format(corner="ss_hot") / name).write_text(text)
    with pytest.raises(MeasureError, match=message):
        make_plots(run, tmp_path)


@pytest.mark.parametrize("text", ["{", '{"figures": {}}', '{"verdict": ""}', "[1, 2]"])
def test_garbled_report_fails(run, tmp_path, text):
    (run / "report.json").write_text(text)
    with pytest.raises(MeasureError, match="report.json"):
        make_plots(run, tmp_path)
