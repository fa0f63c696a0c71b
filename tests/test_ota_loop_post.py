# ---------------------------------------------------------------------------
# test_ota_loop_post.py    Figures of the ota_loop and ota2_loop posts
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig.phase_margin import crossover
from vensig.post import ota2_loop, ota_loop

FREQUENCY = np.logspace(2, 9, 561)

# Z Y of a loaded break, so that the voltage and current injections differ
LOADING = 0.05


def two_pole(pole2, gain=1000, pole1=1e4):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def margin(loop_gain):
    return crossover(FREQUENCY, loop_gain)[1]


# ---------------------------------------------------------------------------
# Records as the benches write them
# ---------------------------------------------------------------------------

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([FREQUENCY] + [columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")


def write_differential(folder, network, loop_gain):
    injected = np.ones_like(FREQUENCY)
    returned = -loop_gain * injected
    write_table(folder / f"dm_{network}.txt", {
        "vin_re": injected, "vin_im": np.zeros_like(FREQUENCY),
        "vsum_re": returned.real, "vsum_im": returned.imag})


def write_common_mode(folder, network, loop_gain):
    # T = G / (1 + Z Y); the series source sees Tv = G + Z Y and the shunt
    # source Ti = (1 + G) / (Z Y)
    gain = loop_gain * (1 + LOADING)
    t_voltage = gain + LOADING
    t_current = (1 + gain) / LOADING
    returned = -t_voltage
    write_table(folder / f"cm_{network}_v.txt", {
        "vf_re": np.ones_like(FREQUENCY), "vf_im": np.zeros_like(FREQUENCY),
        "vr_re": returned.real, "vr_im": returned.imag})
    into_return = t_current / (1 + t_current)
    write_table(folder / f"cm_{network}_i.txt", {"is_re": into_return.real, "is_im": into_return.imag})


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# ---------------------------------------------------------------------------
# ota_loop
# ---------------------------------------------------------------------------

def ota_loop_folder(folder, poles):
    write_differential(folder, "loop", two_pole(1e7))
    write_differential(folder, "hold", two_pole(3e7))
    for network, pole in poles.items():
        write_common_mode(folder, network, two_pole(pole))


@pytest.mark.parametrize("poles, integrate_worst, hold_worst", [
    ({"integrate": 2e7, "level0": 5e7, "hold": 4e7, "reset": 1.5e7}, "integrate", "reset"),
    ({"integrate": 5e7, "level0": 2e7, "hold": 1.5e7, "reset": 4e7}, "level0", "hold"),
])
def test_ota_loop_figures(tmp_path, monkeypatch, capsys, poles, integrate_worst, hold_worst):
    ota_loop_folder(tmp_path, poles)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ota_loop.main()
    printed = figures(capsys)

    # A0 = 1000 with poles at 10 kHz and 10 MHz: 51.89 deg at 7.86 MHz
    assert printed["pm_dm_deg"] == pytest.approx(51.89, abs=0.5)
    assert printed["ugf_dm_mhz"] == pytest.approx(7.8615, rel=0.01)
    assert printed["pm_dm_hold_deg"] == pytest.approx(margin(two_pole(3e7)), abs=0.05)
    assert printed["pm_dm_hold_deg"] > printed["pm_dm_deg"] + 10
    assert printed["pm_cm_deg"] == pytest.approx(margin(two_pole(poles[integrate_worst])), abs=0.05)
    assert printed["pm_cm_hold_deg"] == pytest.approx(margin(two_pole(poles[hold_worst])), abs=0.05)


def test_ota_loop_fails_without_the_hold_record(tmp_path, monkeypatch):
    ota_loop_folder(tmp_path, {"integrate": 2e7, "level0": 5e7, "hold": 4e7, "reset": 1.5e7})
    (tmp_path / "dm_hold.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="ota_loop"):
        ota_loop.main()


def test_ota_loop_fails_on_a_garbled_record(tmp_path, monkeypatch):
    ota_loop_folder(tmp_path, {"integrate": 2e7, "level0": 5e7, "hold": 4e7, "reset": 1.5e7})
    write_table(tmp_path / "dm_hold.txt", {"vin_re": np.ones_like(FREQUENCY)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="ota_loop"):
        ota_loop.main()


# ---------------------------------------------------------------------------
# ota2_loop
# ---------------------------------------------------------------------------

def ota2_loop_folder(folder, poles):
    write_differential(folder, "loop", two_pole(1e7))
    write_differential(folder, "hold", two_pole(3e7))
    for network, pole in poles.items():
        write_common_mode(folder, network, two_pole(pole))


@pytest.mark.parametrize("poles, worst", [
    ({"integrate": 2e7, "level0": 5e7, "reset": 1.5e7}, "integrate"),
    ({"integrate": 5e7, "level0": 2e7, "reset": 4e7}, "level0"),
])
def test_ota2_loop_figures(tmp_path, monkeypatch, capsys, poles, worst):
    ota2_loop_folder(tmp_path, poles)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ota2_loop.main()
    printed = figures(capsys)

    assert printed["pm_dm_deg"] == pytest.approx(51.89, abs=0.5)
    assert printed["pm_dm_hold_deg"] == pytest.approx(margin(two_pole(3e7)), abs=0.05)
    assert printed["pm_dm_hold_deg"] > printed["pm_dm_deg"] + 10
    assert printed["pm_cm_deg"] == pytest.approx(margin(two_pole(poles[worst])), abs=0.05)
    assert printed["ugf_cm_mhz"] == pytest.approx(crossover(FREQUENCY, two_pole(poles[worst]))[0] / 1e6,
                                                  rel=1e-3)
    # the reset network has a row of its own and is never the integrate one
    assert printed["pm_cm_reset_deg"] == pytest.approx(margin(two_pole(poles["reset"])), abs=0.05)


def test_ota2_loop_fails_without_a_current_record(tmp_path, monkeypatch):
    ota2_loop_folder(tmp_path, {"integrate": 2e7, "level0": 5e7, "reset": 1.5e7})
    (tmp_path / "cm_level0_i.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="ota2_loop"):
        ota2_loop.main()


@pytest.mark.parametrize("record", ["dm_hold.txt", "cm_reset_v.txt"])
def test_ota2_loop_fails_without_hold_or_reset(tmp_path, monkeypatch, record):
    ota2_loop_folder(tmp_path, {"integrate": 2e7, "level0": 5e7, "reset": 1.5e7})
    (tmp_path / record).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="ota2_loop"):
        ota2_loop.main()


def test_ota2_loop_refuses_positive_feedback(tmp_path, monkeypatch):
    ota2_loop_folder(tmp_path, {"level0": 5e7, "reset": 1.5e7})
    write_common_mode(tmp_path, "integrate", -two_pole(2e7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="not positive"):
        ota2_loop.main()
