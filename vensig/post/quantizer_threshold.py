# ---------------------------------------------------------------------------
# quantizer_threshold.py    Threshold and decision figures of the quantizer
# ---------------------------------------------------------------------------

import os

import numpy as np

from vensig import threshold

COMMON_MODES = {"lo": -0.02, "md": 0.0, "hi": 0.02}
CM_TOLERANCE = 5e-3
RESOLUTION = 8e-3
WINDOW = 0.07
MARGIN = 0.04
LEAD = 2e-9


def strobe_level(table):
    strobe = table["v(strobe)"]
    if strobe.max() - strobe.min() < 0.5:
        raise ValueError("strobe never switches")
    return 0.5 * strobe.max()


def measure(table, modes=tuple(COMMON_MODES)):
    """Threshold, nominal, spread and bracket at each common mode, and the count of wrong decisions.

    The first strobe follows the release, where the quantizer reads level 0
    whatever v2 is. That decision is wrong unless it is level 0, and it
    takes no part in the threshold searches.
    """
    time = table["time"]
    strobe = table["v(strobe)"]
    level = strobe_level(table)

    v2 = table["v(v2p)"] - table["v(v2n)"]
    shift = table["v(vcm_ota)"] - table["v(vcm)"]
    quarter = np.mean(table["v(refp)"] - table["v(refn)"]) / 4

    inputs, high = threshold.decisions(time, strobe, level, v2, table["v(q_high)"], LEAD)
    _, low = threshold.decisions(time, strobe, level, v2, table["v(q_low)"], LEAD)
    shifts, _ = threshold.decisions(time, strobe, level, shift, table["v(q_high)"], LEAD)
    if inputs.size < 2:
        raise ValueError("no decision after the first")

    # first code after the release
    released_wrong = int(high[0] != 0 or low[0] != 1)
    inputs, high, low, shifts = inputs[1:], high[1:], low[1:], shifts[1:]

    names = list(COMMON_MODES)
    group = threshold.nearest_group(shifts, list(COMMON_MODES.values()), CM_TOLERANCE)

    results = {}
    for index, mode in enumerate(names):
        if mode not in modes:
            continue
        mine = group == index
        if not np.any(mine):
            raise ValueError(f"no decision at common mode {mode}")
        for name, bits, nominal in (("q_high", high, quarter), ("q_low", low, -quarter)):
            near = mine & (np.abs(inputs - nominal) < WINDOW)
            try:
                value, spread, bracket = threshold.find_threshold(inputs[near], bits[near], RESOLUTION)
            except ValueError as error:
                raise ValueError(f"{name} at common mode {mode}: {error}") from error
            results[mode, name] = (value, nominal, spread, bracket)

    errors = released_wrong + threshold.decision_errors(inputs, high, low, quarter, MARGIN)
    return results, errors


def late_flips(table):
    """Decisions whose bits change between the strobe's fall and the end of the next phase 2."""
    level = strobe_level(table)
    bits = [table["v(q_high)"], table["v(q_low)"]]
    return threshold.late_flips(table["time"], table["v(strobe)"], level, table["v(p2)"], bits)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "decisions.txt")
    try:
        table = threshold.read_table(path)
        results, errors = measure(table)
        flips = late_flips(table)
    except (ValueError, KeyError) as error:
        raise SystemExit(f"quantizer_threshold: {error}")

    values = [value for value, _, _, _ in results.values()]
    nominals = [nominal for _, nominal, _, _ in results.values()]
    spreads = [spread for _, _, spread, _ in results.values()]
    brackets = [bracket for _, _, _, bracket in results.values()]

    print(f"threshold_error_mv = {1e3 * threshold.worst_error(values, nominals):.3f}")
    print(f"thr_high_mv = {1e3 * results['md', 'q_high'][0]:.3f}")
    print(f"thr_low_mv = {1e3 * results['md', 'q_low'][0]:.3f}")
    print(f"threshold_spread_mv = {1e3 * max(spreads):.3f}")
    print(f"threshold_bracket_mv = {1e3 * max(brackets):.3f}")
    print(f"decision_errors = {errors}")
    print(f"late_flips = {flips}")


if __name__ == "__main__":
    main()
