# ---------------------------------------------------------------------------
# test_noise.py    Tests of the .noise rawfile figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig import noise
from vensig.post import integrator_noise
from vensig.wrdata import MeasureError

FLICKER = 1e-11         # V^2 at 1 Hz, input-referred
WHITE = 4e-16           # V^2/Hz, input-referred
GAIN = 3.0              # output over input-referred, voltage
SWITCH = 1e-17          # V^2/Hz at the output


def write_raw(path, frequency, vectors, points=None):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or frequency.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")


def synthetic(path, exponent=1.0, switches=("rswtopp",), resistor=False):
    frequency = np.geomspace(10, 1e9, 161)
    flicker_out = GAIN**2 * FLICKER / frequency**exponent
    white_out = GAIN**2 * WHITE * np.ones_like(frequency)
    switch_out = SWITCH * np.ones_like(frequency)
    total = flicker_out + white_out + switch_out
    vectors = {
        "inoise_spectrum": np.sqrt(total) / GAIN,
        "onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8.1overf": np.sqrt(flicker_out),
        "onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8.id": np.sqrt(white_out),
    }
    for name in switches:
        vectors[f"onoise_{name}"] = np.sqrt(switch_out / len(switches))
        vectors[f"onoise_{name}_1overf"] = np.zeros_like(frequency)
    if resistor:
        vectors["onoise_r.xdut.xrsense1.rbody_thermal"] = np.full(frequency.size, 1e-9)
    vectors["onoise_spectrum"] = np.sqrt(total)
    write_raw(path, frequency, vectors)
    return path


def test_flicker_and_thermal_apart(tmp_path):
    parts = noise.split(noise.read_raw(synthetic(tmp_path / "noise.raw")), ["rswtopp"])
    thermal, flicker = noise.input_referred(parts, 78, 20e3)
    assert flicker == pytest.approx(FLICKER * np.log(20e3 / 78), rel=1e-3)
    assert thermal == pytest.approx(WHITE * (20e3 - 78), rel=1e-3)
    fit = noise.flicker_fit(parts, 78, 20e3)
    assert fit.coefficient == pytest.approx(FLICKER, rel=1e-3)
    assert fit.exponent == pytest.approx(1.0, abs=1e-3)


def test_flicker_exponent_from_the_spectrum(tmp_path):
    parts = noise.split(noise.read_raw(synthetic(tmp_path / "noise.raw", exponent=0.85)), ["rswtopp"])
    assert noise.flicker_fit(parts, 78, 20e3).exponent == pytest.approx(0.85, abs=1e-3)


def test_sampled_thermal_leaves_out_switches(tmp_path):
    parts = noise.split(noise.read_raw(synthetic(tmp_path / "noise.raw")), ["rswtopp"])
    variance = noise.sampled_thermal(parts, 1.5e-12, 0.0)
    assert variance == pytest.approx(GAIN**2 * WHITE * (1e9 - 10), rel=1e-3)
    # a parasitic of half Cs raises the charge error by 1.5
    assert noise.sampled_thermal(parts, 1.5e-12, 0.75e-12) == pytest.approx(2.25 * variance, rel=1e-6)


def test_largest_contributor_first(tmp_path):
    vectors = noise.read_raw(synthetic(tmp_path / "noise.raw"))
    top = noise.contributors(vectors, 1e3)
    assert top[0][0].endswith("nfet_01v8.1overf")
    assert top[0][1] == pytest.approx(FLICKER / 1e3, rel=1e-2)
    assert top[-1][1] <= top[0][1]


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_raw(tmp_path / "absent.raw")
    path = synthetic(tmp_path / "noise.raw")
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(MeasureError):
        noise.read_raw(path)
    frequency = np.geomspace(10, 1e9, 5)
    write_raw(tmp_path / "plain.raw", frequency,
              {"inoise_spectrum": np.ones(5), "onoise_spectrum": np.ones(5)})
    with pytest.raises(MeasureError):
        noise.split(noise.read_raw(tmp_path / "plain.raw"))
    with pytest.raises(MeasureError):
        noise.split(noise.read_raw(synthetic(tmp_path / "noise.raw")), ["rswabsent"])


def test_band_outside_the_run_fails(tmp_path):
    parts = noise.split(noise.read_raw(synthetic(tmp_path / "noise.raw")))
    with pytest.raises(MeasureError):
        noise.input_referred(parts, 1, 20e3)


def test_poly_resistor_bodies_must_make_noise():
    frequency = np.geomspace(10, 1e6, 11)
    quiet = {"frequency": frequency,
             "onoise_r.xdut.x23.x0.rbody_thermal": np.full(11, 2e-9),
             "onoise_r.xdut.x37.x0.rbody_thermal": np.full(11, 4e-9),
             "onoise_r.xbias.xrdiv1.rbody_thermal": np.zeros(11)}
    bodies = noise.resistor_noise(quiet, "xdut.", 1e3)
    assert bodies == pytest.approx({"r.xdut.x23.x0.rbody": 4e-18, "r.xdut.x37.x0.rbody": 16e-18})
    quiet["onoise_r.xdut.x37.x0.rbody_thermal"] = np.zeros(11)
    with pytest.raises(MeasureError, match="x37"):
        noise.resistor_noise(quiet, "xdut.", 1e3)
    with pytest.raises(MeasureError, match="no poly resistor"):
        noise.resistor_noise({"frequency": frequency}, "xdut.", 1e3)


# ---------------------------------------------------------------------------
# integrator_noise bench
# ---------------------------------------------------------------------------

def test_bench_figures(tmp_path, monkeypatch, capsys):
    synthetic(tmp_path / "noise.raw", switches=integrator_noise.SWITCHES, resistor=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    integrator_noise.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["flicker_uv"]) == pytest.approx(1e6 * np.sqrt(FLICKER * np.log(20e3 / 78)), rel=1e-3)
    assert float(printed["thermal_uv"]) == pytest.approx(1e6 * np.sqrt(WHITE * (20e3 - 78)), rel=1e-3)


def test_bench_without_its_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="integrator_noise"):
        integrator_noise.main()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        integrator_noise.main()
