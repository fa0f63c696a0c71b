# ---------------------------------------------------------------------------
# wrdata.py    ngspice wrdata tables with a header of names
# ---------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    """A measurement whose input is missing, garbled or lacks its event."""


def read_table(path):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into named columns."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if not names or rows.size == 0:
        raise MeasureError(f"{path}: empty table")
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def read_columns(path, names):
    """The named columns of a wrdata file, in the order asked for."""
    table = read_table(path)
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return [table[name.lower()] for name in names]
