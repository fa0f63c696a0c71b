# ---------------------------------------------------------------------------
# step_check.py    Two modulator runs compared code by code
# ---------------------------------------------------------------------------

import sys

import numpy as np

from vensig.wrdata import MeasureError

COLUMNS = ("code", "edge_s", "v1_edge_v", "v2_edge_v", "v1_strobe_v", "v2_strobe_v",
           "v2_cm_strobe_v")
# Values at the clk_bit edge are left out: phase 2 starts there and both
# integrators start to move, so what is read depends on where the time
# points fall. Before the strobe both are still.
VOLTAGES = ("v1_strobe_v", "v2_strobe_v")
LIMIT_V = 0.1e-3


def read_codes(path):
    """The codes.txt table that the modulator bench writes."""
    try:
        with open(path) as handle:
            names = handle.readline().lstrip("#").split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if tuple(names) != COLUMNS:
        raise MeasureError(f"{path}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")
    if rows.size == 0 or rows.shape[1] != len(COLUMNS) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: empty or garbled table")
    return {name: rows[:, column] for column, name in enumerate(COLUMNS)}


def compare(run, reference):
    """Codes that differ and the largest voltage differences, in volts."""
    if run["code"].size != reference["code"].size:
        raise MeasureError(f"{run['code'].size} codes against {reference['code'].size}")
    differing = int(np.count_nonzero(run["code"] != reference["code"]))
    largest = {name: float(np.max(np.abs(run[name] - reference[name]))) for name in VOLTAGES}
    return differing, largest


def main(arguments):
    # --codes judges the codes alone: over a whole run the integrators'
    # differences grow past the short check's limit, and are only printed
    codes_only = arguments[:1] == ["--codes"]
    files = arguments[1:] if codes_only else arguments
    if len(files) != 2:
        raise SystemExit("usage: python3 -m vensig.step_check [--codes] RUN/codes.txt REFERENCE/codes.txt")
    try:
        differing, largest = compare(read_codes(files[0]), read_codes(files[1]))
    except MeasureError as error:
        raise SystemExit(f"step_check: {error}")
    print(f"codes_differing = {differing}")
    for name, value in largest.items():
        print(f"{name.removesuffix('_v')}_difference_mv = {value * 1e3:.4f}")
    if codes_only:
        if differing:
            print("step_check: the runs' codes differ")
            return 1
        return 0
    if differing or max(largest.values()) > LIMIT_V:
        print(f"step_check: the runs differ (limit {LIMIT_V * 1e3:.1f} mV and no code)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
