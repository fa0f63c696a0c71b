# ---------------------------------------------------------------------------
# test_wrdata.py    Reading ngspice wrdata tables
# ---------------------------------------------------------------------------

import pytest

from vensig.wrdata import MeasureError, read_columns, read_table


def test_reads_wrdata_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time  v(a)  v(b)\n 0 1 2\n 1e-9 3 4\n")
    time, b = read_columns(path, ["time", "v(b)"])
    assert list(time) == [0, 1e-9] and list(b) == [2, 4]


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n 0 1\n 1e-9 zz\n", "cannot read"),
    (" time v(a)\n 0 1 5\n", "columns"),
    (" time v(a)\n 0 nan\n", "finite"),
    (" time v(c)\n 0 1\n", "no column"),
])
def test_garbled_files_raise(tmp_path, text, message):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_columns(path, ["time", "v(a)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_columns(tmp_path / "none.dat", ["time"])


def test_names_are_case_blind(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time V(OUT)\n 0 1\n 1e-9 2\n")
    assert list(read_table(path)["v(out)"]) == [1, 2]
    assert list(read_columns(path, ["v(Out)"])[0]) == [1, 2]


def test_empty_table_raises(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n")
    with pytest.raises(MeasureError, match="empty"):
        read_table(path)
