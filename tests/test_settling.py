# ---------------------------------------------------------------------------
# test_settling.py    Integrator step settling measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig.wrdata import MeasureError
from vensig.post import integrator_step
from vensig.settling import Step, long_phase_steps, settle, worst

TAU = 8e-9
STEP = 0.4
BAND_TIME = TAU * np.log(1000)
TIME = np.arange(0, 1200e-9, 0.1e-9)


def exponential(start, step, tau=TAU, initial=0.0):
    rise = 1 - np.exp(-np.clip(TIME - start, 0, None) / tau)
    return initial + step * rise


def phase(*pulses, vdd=1.8):
    level = np.zeros_like(TIME)
    for rise, fall in pulses:
        level[(TIME >= rise) & (TIME < fall)] = vdd
    return level


def write_record(path, output, phase2, header="time v1 phase2"):
    rows = np.column_stack([TIME, output, phase2])
    np.savetxt(path, rows, header=header, comments=" ", fmt="%.10e")
    return path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_exponential_settles_in_tau_ln_1000():
    result = settle(TIME, exponential(100e-9, STEP), 100e-9, 600e-9)
    assert result.settle_time == pytest.approx(BAND_TIME, rel=0.01)
    assert result.step == pytest.approx(STEP, rel=1e-3)


def test_negative_step_gives_the_same_time():
    result = settle(TIME, exponential(100e-9, -STEP, initial=0.5), 100e-9, 600e-9)
    assert result.settle_time == pytest.approx(BAND_TIME, rel=0.01)
    assert result.step == pytest.approx(-STEP, rel=1e-3)


def test_late_excursion_sets_the_last_crossing():
    centre, width, height = 350e-9, 5e-9, 2e-3
    bump = height * np.exp(-((TIME - centre) / width) ** 2 / 2)
    result = settle(TIME, exponential(100e-9, STEP) + bump, 100e-9, 600e-9)
    band = 1e-3 * STEP
    expected = centre + width * np.sqrt(2 * np.log(height / band)) - 100e-9
    assert result.settle_time == pytest.approx(expected, rel=0.01)


def test_step_already_in_band():
    output = np.where(TIME >= 100e-9, STEP, 0.0)
    assert settle(TIME, output, 100e-9, 600e-9).settle_time == pytest.approx(0.0, abs=0.2e-9)


# ---------------------------------------------------------------------------
# Worst of several steps
# ---------------------------------------------------------------------------

def test_worst_picks_the_slower_in_either_order():
    fast, slow = Step(0.0, 40e-9, -0.4, 0.0), Step(0.0, 70e-9, 0.4, 0.0)
    assert worst([fast, slow]) is slow
    assert worst([slow, fast]) is slow


@pytest.mark.parametrize("taus", [(TAU, 2 * TAU), (2 * TAU, TAU)])
def test_file_with_two_long_phases(tmp_path, taus):
    output = exponential(100e-9, -STEP, taus[0]) + exponential(700e-9, STEP, taus[1])
    phase2 = phase((100e-9, 600e-9), (700e-9, 1150e-9))
    steps = long_phase_steps(write_record(tmp_path / "step.txt", output, phase2))
    assert [step.step for step in steps] == pytest.approx([-STEP, STEP], rel=1e-3)
    slowest = worst(steps).settle_time
    assert slowest == pytest.approx(2 * BAND_TIME, rel=0.01)


def test_short_phases_are_skipped(tmp_path):
    output = exponential(400e-9, STEP)
    phase2 = phase((100e-9, 190e-9), (400e-9, 900e-9))
    steps = long_phase_steps(write_record(tmp_path / "step.txt", output, phase2))
    assert len(steps) == 1
    assert steps[0].start == pytest.approx(400e-9, abs=0.1e-9)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_never_settling_raises():
    ringing = 0.01 * np.sin(2 * np.pi * 20e6 * TIME)
    with pytest.raises(MeasureError, match="never enters"):
        settle(TIME, exponential(100e-9, STEP) + ringing, 100e-9, 600e-9)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        long_phase_steps(tmp_path / "step.txt")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(" time v1 phase2\n 0.0 0.1 0.0\n 1e-10 nonsense 0.0\n")
    with pytest.raises(MeasureError):
        long_phase_steps(path)


def test_missing_column_raises(tmp_path):
    path = write_record(tmp_path / "step.txt", exponential(100e-9, STEP),
                        phase((100e-9, 600e-9)), header="time v2 phase2")
    with pytest.raises(MeasureError, match="v1"):
        long_phase_steps(path)


def test_no_long_phase_raises(tmp_path):
    path = write_record(tmp_path / "step.txt", exponential(100e-9, STEP),
                        phase((100e-9, 190e-9)))
    with pytest.raises(MeasureError, match="no phase 2"):
        long_phase_steps(path)


def test_post_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="integrator_step"):
        integrator_step.main([])


def long_phase_record(path, taus, steps):
    """500 ns phases 2 with exponential steps of the given time constants."""
    time = np.arange(0, 1300e-9, 0.1e-9)
    starts = (100e-9, 700e-9)
    output = np.zeros_like(time)
    level = np.zeros_like(time)
    for start, step, tau in zip(starts, steps, taus):
        output += step * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
        level[(time >= start) & (time < start + 500e-9)] = 1.8
    rows = np.column_stack([time, output, level])
    np.savetxt(path, rows, header="time v1 phase2", comments=" ", fmt="%.10e")


def post_figures(tmp_path, monkeypatch, capsys, arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    integrator_step.main(arguments)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("taus", [(TAU, 2 * TAU), (2 * TAU, TAU)])
def test_post_prints_the_slower_locked_step(tmp_path, monkeypatch, capsys, taus):
    long_phase_record(tmp_path / "step.txt", taus, (-0.4, 0.4))
    figures = post_figures(tmp_path, monkeypatch, capsys, [])
    assert figures["settle_ns"] == pytest.approx(2 * BAND_TIME * 1e9, rel=0.01)
    assert figures["step_v"] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("taus", [(TAU, 3 * TAU), (3 * TAU, TAU)])
def test_post_prints_the_slower_large_step(tmp_path, monkeypatch, capsys, taus):
    long_phase_record(tmp_path / "step.txt", taus, (0.78, -0.78))
    figures = post_figures(tmp_path, monkeypatch, capsys, ["large"])
    assert figures["settle_ns"] == pytest.approx(3 * BAND_TIME * 1e9, rel=0.01)
    assert figures["step_v"] == pytest.approx(0.78, rel=1e-3)


def test_post_refuses_a_step_of_the_wrong_sign(tmp_path, monkeypatch):
    long_phase_record(tmp_path / "step.txt", (TAU, TAU), (0.4, -0.4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="long phase 1"):
        integrator_step.main([])


def test_post_refuses_a_half_size_step(tmp_path, monkeypatch):
    long_phase_record(tmp_path / "step.txt", (TAU, TAU), (0.39, -0.78))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="long phase 1"):
        integrator_step.main(["large"])


def test_post_refuses_the_wrong_number_of_phases(tmp_path, monkeypatch):
    output = exponential(100e-9, -STEP)
    write_record(tmp_path / "step.txt", output, phase((100e-9, 600e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="1 long phases, 2 expected"):
        integrator_step.main([])


def test_post_refuses_an_unknown_kind(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="unknown bench kind"):
        integrator_step.main(["huge"])
