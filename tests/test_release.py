# ---------------------------------------------------------------------------
# test_release.py    Integrator common mode after the reset
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig.post import integrator_release
from vensig.release import PERIOD, largest_excursion, release_excursions, release_time
from vensig.wrdata import MeasureError

VCM = 0.9
RELEASE = 400e-9
TIME = np.arange(0, RELEASE + 22 * PERIOD, 0.5e-9)
END = RELEASE + 20 * PERIOD


def reset_line(release=RELEASE, vdd=1.8):
    return np.where(TIME < release, vdd, 0.0)


def bump(centre, height, width=20e-9):
    return height * np.exp(-((TIME - centre) / width) ** 2)


def write_record(path, v1, v2, reset=None, header="time v1_cm v2_cm common reset"):
    reset = reset_line() if reset is None else reset
    rows = np.column_stack([TIME, VCM + v1, VCM + v2, np.full_like(TIME, VCM), reset])
    np.savetxt(path, rows, header=header, comments=" ", fmt="%.10e")
    return path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_release_at_the_falling_edge():
    assert release_time(TIME, reset_line()) == pytest.approx(RELEASE, abs=1e-9)


def test_reset_rising_with_the_supply():
    reset = np.where(TIME < 100e-9, 0.0, reset_line())
    assert release_time(TIME, reset) == pytest.approx(RELEASE, abs=1e-9)


def test_exponential_from_the_release(tmp_path):
    decay = np.where(TIME >= RELEASE, -0.12 * np.exp(-(TIME - RELEASE) / 50e-9), -0.12)
    v1, v2 = release_excursions(write_record(tmp_path / "release.txt", decay, 0.5 * decay))
    assert v1 == pytest.approx(0.12, rel=1e-3)
    assert v2 == pytest.approx(0.06, rel=1e-3)


def test_sign_does_not_matter(tmp_path):
    centre = RELEASE + 5 * PERIOD
    low = release_excursions(write_record(tmp_path / "low.txt", bump(centre, -0.08), bump(centre, 0.03)))
    high = release_excursions(write_record(tmp_path / "high.txt", bump(centre, 0.08), bump(centre, -0.03)))
    assert low == pytest.approx((0.08, 0.03), rel=1e-3)
    assert high == pytest.approx(low, rel=1e-6)


def test_window_is_release_through_twenty_periods(tmp_path):
    before = bump(RELEASE - 100e-9, 0.5)
    after = bump(END + 60e-9, 0.5)
    inside = bump(END - 60e-9, 0.04)
    v1, v2 = release_excursions(write_record(tmp_path / "release.txt", before + inside, after))
    assert v1 == pytest.approx(0.04, rel=1e-3)
    assert v2 < 0.001


def test_reference_is_subtracted():
    common = np.full_like(TIME, 0.81)
    assert largest_excursion(TIME, common + 0.02, common, RELEASE, PERIOD) == pytest.approx(0.02)


# ---------------------------------------------------------------------------
# Worst of the two integrators
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.07, 0.02), (0.02, 0.07)])
def test_figure_is_the_larger_integrator(tmp_path, monkeypatch, capsys, first, second):
    centre = RELEASE + 3 * PERIOD
    write_record(tmp_path / "release.txt", bump(centre, first), bump(centre, -second))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    integrator_release.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["release_cm_mv"]) == pytest.approx(70, abs=0.01)
    assert float(figures["release_cm_v1_mv"]) == pytest.approx(1000 * first, abs=0.01)
    assert float(figures["release_cm_v2_mv"]) == pytest.approx(1000 * second, abs=0.01)


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

def test_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        release_excursions(tmp_path / "release.txt")


def test_missing_column(tmp_path):
    path = write_record(tmp_path / "release.txt", 0 * TIME, 0 * TIME,
                        header="time v1_cm v2_cm other reset")
    with pytest.raises(MeasureError, match="no column common"):
        release_excursions(path)


def test_garbled_record(tmp_path):
    path = tmp_path / "release.txt"
    path.write_text("time v1_cm v2_cm common reset\n0 0.9 0.9 zero 1.8\n")
    with pytest.raises(MeasureError):
        release_excursions(path)


def test_no_release(tmp_path):
    path = write_record(tmp_path / "release.txt", 0 * TIME, 0 * TIME, reset=np.full_like(TIME, 1.8))
    with pytest.raises(MeasureError, match="never switches"):
        release_excursions(path)


def test_reset_never_released(tmp_path):
    path = write_record(tmp_path / "release.txt", 0 * TIME, 0 * TIME, reset=1.8 - reset_line())
    with pytest.raises(MeasureError, match="0 releases"):
        release_excursions(path)


def test_second_reset(tmp_path):
    reset = reset_line() + np.where((TIME > RELEASE + PERIOD) & (TIME < RELEASE + 2 * PERIOD), 1.8, 0.0)
    path = write_record(tmp_path / "release.txt", 0 * TIME, 0 * TIME, reset=reset)
    with pytest.raises(MeasureError, match="one expected"):
        release_excursions(path)


def test_reset_asserted_again(tmp_path):
    reset = np.where(TIME > RELEASE + PERIOD, 1.8, reset_line())
    path = write_record(tmp_path / "release.txt", 0 * TIME, 0 * TIME, reset=reset)
    with pytest.raises(MeasureError, match="asserted again"):
        release_excursions(path)


def test_run_shorter_than_the_window(tmp_path):
    path = write_record(tmp_path / "release.txt", 0 * TIME, 0 * TIME, reset=reset_line(release=RELEASE + 3 * PERIOD))
    with pytest.raises(MeasureError, match="before the window"):
        release_excursions(path)


def test_post_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        integrator_release.main()


def test_post_fails_on_bad_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="integrator_release"):
        integrator_release.main()
