# ---------------------------------------------------------------------------
# test_step_check.py    Code-by-code comparison of two modulator runs
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from vensig import step_check
from vensig.wrdata import MeasureError

COUNT = 21


def write_codes(path, codes=None, v1_shift=0.0, v2_shift=0.0, edge_shift=0.0):
    rng = np.random.default_rng(7)
    codes = rng.integers(-1, 2, COUNT) if codes is None else np.asarray(codes)
    edges = np.arange(COUNT) * 195.3125e-9
    v1 = rng.uniform(-0.3, 0.3, COUNT) + v1_shift
    v2 = rng.uniform(-0.4, 0.4, COUNT) + v2_shift
    with open(path, "w") as handle:
        handle.write("# " + "  ".join(step_check.COLUMNS) + "\n")
        for row in zip(codes, edges, v1 + edge_shift, v2 + edge_shift, v1, v2, np.zeros(COUNT)):
            handle.write(f"{row[0]:+d} {row[1]:.9e} " + " ".join(f"{v:+.7f}" for v in row[2:]) + "\n")
    return path


def test_equal_runs_pass(tmp_path, capsys):
    first = write_codes(tmp_path / "a.txt")
    second = write_codes(tmp_path / "b.txt")
    assert step_check.main([str(first), str(second)]) == 0
    assert "codes_differing = 0" in capsys.readouterr().out


@pytest.mark.parametrize("shift, verdict", [(0.05e-3, 0), (0.2e-3, 1), (-0.2e-3, 1)])
def test_voltage_differences_against_the_limit(tmp_path, shift, verdict):
    first = write_codes(tmp_path / "a.txt")
    second = write_codes(tmp_path / "b.txt", v2_shift=shift)
    assert step_check.main([str(first), str(second)]) == verdict
    assert step_check.main([str(second), str(first)]) == verdict


def test_one_code_differing_fails(tmp_path, capsys):
    codes = np.ones(COUNT, dtype=int)
    first = write_codes(tmp_path / "a.txt", codes)
    codes[7] = 0
    second = write_codes(tmp_path / "b.txt", codes)
    assert step_check.main([str(first), str(second)]) == 1
    assert "codes_differing = 1" in capsys.readouterr().out


def test_largest_difference_in_millivolts(tmp_path, capsys):
    first = write_codes(tmp_path / "a.txt")
    second = write_codes(tmp_path / "b.txt", v1_shift=0.5e-3)
    step_check.main([str(first), str(second)])
    assert "v1_strobe_difference_mv = 0.5000" in capsys.readouterr().out


def test_values_at_the_edge_are_not_compared(tmp_path):
    first = write_codes(tmp_path / "a.txt")
    second = write_codes(tmp_path / "b.txt", edge_shift=5e-3)
    assert step_check.main([str(first), str(second)]) == 0


def test_unequal_lengths_fail(tmp_path):
    first = write_codes(tmp_path / "a.txt")
    second = tmp_path / "b.txt"
    second.write_text("".join(first.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(SystemExit, match="codes against"):
        step_check.main([str(first), str(second)])


def test_missing_and_garbled_files_fail(tmp_path):
    first = write_codes(tmp_path / "a.txt")
    with pytest.raises(SystemExit, match="cannot read"):
        step_check.main([str(first), str(tmp_path / "none.txt")])
    garbled = tmp_path / "c.txt"
    garbled.write_text("# code edge_s\n+1 0.0\n")
    with pytest.raises(SystemExit, match="columns"):
        step_check.main([str(first), str(garbled)])
    with pytest.raises(MeasureError):
        step_check.read_codes(garbled)


def test_codes_mode_judges_the_codes_alone(tmp_path, capsys):
    codes = np.ones(COUNT, dtype=int)
    first = write_codes(tmp_path / "a.txt", codes)
    drifted = write_codes(tmp_path / "b.txt", codes, v2_shift=2e-3)
    assert step_check.main(["--codes", str(first), str(drifted)]) == 0
    assert "v2_strobe_difference_mv = 2.0000" in capsys.readouterr().out
    codes[20] = -1
    flipped = write_codes(tmp_path / "c.txt", codes)
    assert step_check.main(["--codes", str(first), str(flipped)]) == 1
    assert step_check.main(["--codes", str(flipped), str(first)]) == 1


def test_codes_mode_still_needs_two_readable_files(tmp_path):
    first = write_codes(tmp_path / "a.txt")
    with pytest.raises(SystemExit, match="usage"):
        step_check.main(["--codes", str(first)])
    with pytest.raises(SystemExit, match="cannot read"):
        step_check.main(["--codes", str(first), str(tmp_path / "none.txt")])
