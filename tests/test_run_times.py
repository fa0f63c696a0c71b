# ---------------------------------------------------------------------------
# test_run_times.py    Run times read from sign-off run folders
# ---------------------------------------------------------------------------

import os

import pytest

from vensig import run_times
from vensig.wrdata import MeasureError

START = 1_700_000_000.0


def run_folder(root, name, first, last, nested=False):
    folder = root / name
    (folder / "model").mkdir(parents=True)
    files = [folder / "run.log.cmd", folder / "run.log",
             (folder / "model" / "ngspice.log") if nested else (folder / "post.log")]
    for path in files:
        path.write_text("x\n")
    os.utime(files[0], (START + first, START + first))
    os.utime(files[1], (START + first + 1, START + first + 1))
    os.utime(files[2], (START + last, START + last))
    return folder


def test_span_of_each_folder(tmp_path):
    run_folder(tmp_path, "spec/ota_loop/tt", 0, 12.5)
    run_folder(tmp_path, "spec/modulator/tt_xin_0.25", 5, 905, nested=True)
    found = dict(run_times.items(tmp_path))
    assert found == {"spec/modulator/tt_xin_0.25": pytest.approx(900),
                     "spec/ota_loop/tt": pytest.approx(12.5)}


@pytest.mark.parametrize("spans", [(30, 200), (200, 30)])
def test_longest_in_either_order(tmp_path, spans):
    run_folder(tmp_path, "spec/a/tt", 0, spans[0])
    run_folder(tmp_path, "spec/b/tt", 0, spans[1])
    total, (name, seconds) = run_times.summary(run_times.items(tmp_path))
    assert total == pytest.approx(230)
    assert seconds == pytest.approx(200)
    assert name == ("spec/b/tt" if spans[1] > spans[0] else "spec/a/tt")


def test_missing_root_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_times.items(tmp_path / "absent")


def test_root_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "notes.txt").write_text("no run here\n")
    with pytest.raises(MeasureError):
        run_times.items(tmp_path)
    assert run_times.main([str(tmp_path)]) == 1


def test_table(tmp_path, capsys):
    run_folder(tmp_path, "spec/ota_loop/tt", 0, 10)
    assert run_times.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2].split() == ["sum", "10.0"]
    assert lines[-1].split()[:2] == ["longest", "10.0"]


def test_folder_holding_runs_is_not_counted_twice(tmp_path):
    run_folder(tmp_path, "faults/small_load/run/spec/noise/tt", 0, 4)
    (tmp_path / "faults/small_load/patch.log.cmd").write_text("patch\n")
    found = dict(run_times.items(tmp_path))
    assert found == {"faults/small_load/run/spec/noise/tt": pytest.approx(4)}
