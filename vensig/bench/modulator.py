# ---------------------------------------------------------------------------
# modulator.py    Whole-modulator transient: mean code and power
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from vensig.agreement import compare
from vensig.bench.sndr import blocks, parameters, write_parameters
from vensig.codes import (average_power, before_strobe, common_mode_error, decimator_words,
                          late_flips, mean_error, rising_edges, sample_codes, word_differences)
from vensig.sinc3 import FIRST_WORD, RATIO, sinc3
from vensig.wrdata import MeasureError, read_columns

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "modulator.sp"
DECIMATOR = ROOT / "rtl" / "decimator.sv"

PERIOD = 2 / 10.24e6
START_UP = 1e-6 + 26.25 / 10.24e6     # trelease of benches/modulator.sp
FIRST_CODE = 32
CODE_COUNT = 256

# Run lengths
# A run of n periods takes n + 1 codes. The mean needs codes 32 to 287, and
# the decimator's first full word, its third, needs 384 codes.
MEAN_CODES = FIRST_CODE + CODE_COUNT
WORD_CODES = RATIO * FIRST_WORD
PERIODS = WORD_CODES - 1

# The model, the decimator and the power are judged at +0.25 FS only, so the
# other inputs (the transfer row) run the mean's codes on transistors alone.
FULL_INPUT = 0.25
MAX_STEP = "5n"
TRTOL = 7
STROBE_LEAD = 1e-9
BAND_HZ = 20000
INPUT_LEAD = 6e-9       # input read ahead of the clk_bit edge, late in phase 1

# The reference run of the time-step check: the tightest truncation-error
# bound and a 0.2 ns step. A 1 ns step with trtol=1 was itself 0.29 mV off
# the 0.2 ns run in v1 after seven periods at ff_cold.
REFERENCE_TRTOL = 1
REFERENCE_MAX_STEP = "0.2n"

# ngspice drops trtol to 1 for the whole circuit once XSPICE devices are
# present, which doubles the run. The bridges and the decimator add no
# truncation error of their own, so xtrtol keeps the analog bound.
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set xtrtol={trtol}
"""

COLUMNS = ["time", "v(vdd)", "i(vsupply)", "v(refp)", "i(vrefp)", "v(refn)",
           "i(vrefn)", "v(ibias)", "v(rst_n)", "v(clk_bit)", "v(q_high)", "v(q_low)",
           "v(xdut.strobe)", "v(xdut.vcm)", "v(xdut.v1p)", "v(xdut.v1n)",
           "v(xdut.v2p)", "v(xdut.v2n)", "v(inp)", "v(inn)"]
WORD_BITS = [f"v(word{bit})" for bit in range(15, -1, -1)]
COLUMNS += ["v(valid)"] + WORD_BITS


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"modulator: {name} is not set")
    return value


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def write_deck(run_dir, xin, input_cm, periods, trtol, max_step):
    deck = DECK.read_text().replace("$ROOT", str(ROOT))
    (run_dir / "params.spice").write_text(
        f".param xin      = {xin}\n"
        f".param input_cm = {input_cm}\n"
        f".param periods  = {periods}\n"
        f".param tmax     = {max_step}\n")
    (run_dir / "options.spice").write_text(f".option klu trtol={trtol}\n")
    (run_dir / "run.sp").write_text(deck)
    (run_dir / ".spiceinit").write_text(SPICEINIT.format(trtol=trtol))


def compile_decimator(run_dir):
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", "decimator.vvp", str(DECIMATOR)],
                                cwd=run_dir, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("modulator: iverilog is not on PATH")
    if result.returncode != 0:
        raise SystemExit(f"modulator: iverilog exit {result.returncode}: {result.stderr.strip()}")


def simulate(run_dir):
    """Run the transient and return its own CPU seconds."""
    with open(run_dir / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (run_dir / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0:
        raise SystemExit(f"modulator: ngspice exit {process.returncode}, see {run_dir}/ngspice.log")
    for marker in ("Error:", "error on line", "Simulation interrupted", "timestep too small"):
        if marker in text:
            raise SystemExit(f"modulator: ngspice reported '{marker}', see {run_dir}/ngspice.log")
    return usage.ru_utime + usage.ru_stime


def simulated_time(run_dir):
    (t,) = read_columns(run_dir / "modulator.dat", ["time"])
    return float(t[-1])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def records(run_dir, vdd):
    """Codes after the release, with v1 and v2 at each code and the power trace."""
    columns = dict(zip(COLUMNS, read_columns(run_dir / "modulator.dat", COLUMNS)))
    t = columns["time"]

    release = rising_edges(t, columns["v(rst_n)"], vdd / 2)
    if release.size != 1:
        raise MeasureError(f"{release.size} rst_n releases, one expected")
    codes, edges = sample_codes(t, columns["v(clk_bit)"], columns["v(q_high)"],
                                columns["v(q_low)"], vdd, after=release[0])

    v1 = columns["v(xdut.v1p)"] - columns["v(xdut.v1n)"]
    v2 = columns["v(xdut.v2p)"] - columns["v(xdut.v2n)"]
    v2p, v2n, vcm, v1_strobe, v2_strobe = before_strobe(
        t, columns["v(xdut.strobe)"], edges,
        [columns["v(xdut.v2p)"], columns["v(xdut.v2n)"], columns["v(xdut.vcm)"], v1, v2],
        vdd / 2, STROBE_LEAD)
    table = {
        "code": codes,
        "edge_s": edges,
        "v1_edge_v": np.interp(edges, t, v1),
        "v2_edge_v": np.interp(edges, t, v2),
        "v1_strobe_v": v1_strobe,
        "v2_strobe_v": v2_strobe,
        "v2_cm_strobe_v": 0.5 * (v2p + v2n) - vcm,
    }
    with open(run_dir / "codes.txt", "w") as handle:
        handle.write("# " + "  ".join(table) + "\n")
        for row in zip(*table.values()):
            handle.write(f"{row[0]:+d} {row[1]:.9e} " + " ".join(f"{value:+.7f}" for value in row[2:]) + "\n")
    return columns, table, (v2p, v2n, vcm)


def measure(run_dir, xin, vdd, params=None):
    """Figures of the run; with params None the mean code and v2's common mode only."""
    columns, table, (v2p, v2n, vcm) = records(run_dir, vdd)
    codes, edges = table["code"], table["edge_s"]
    mean, error = mean_error(codes, xin, FIRST_CODE, CODE_COUNT)
    cm_error = common_mode_error(v2p[FIRST_CODE:], v2n[FIRST_CODE:], vcm[FIRST_CODE:])
    figures = {"mean_code_fs": (mean, 6), "mean_error_fs": (error, 6),
               "v2_cm_error_mv": (cm_error * 1e3, 3)}
    if params is None:
        return figures, codes.size

    # power over the codes that are judged, supply and reference pins alike;
    # ibias is a current source, so its pin voltage times 10 uA
    t = columns["time"]
    start, stop = edges[FIRST_CODE], edges[FIRST_CODE + CODE_COUNT - 1]
    power = (average_power(t, columns["v(vdd)"], columns["i(vsupply)"], start, stop)
             + average_power(t, columns["v(refp)"], columns["i(vrefp)"], start, stop)
             + average_power(t, columns["v(refn)"], columns["i(vrefn)"], start, stop)
             + 10e-6 * float(columns["v(ibias)"][(t >= start) & (t <= stop)].mean()))

    # decimator words against the model's sinc3 of the same codes
    expected = sinc3(codes.tolist())
    if not expected:
        raise MeasureError(f"{codes.size} codes hold no full decimator word")
    words = decimator_words(t, columns["v(valid)"], [columns[name] for name in WORD_BITS],
                            1.0, PERIOD / 2)
    with open(run_dir / "words.txt", "w") as handle:
        handle.write("# decimator  model\n")
        for index in range(max(len(words), len(expected))):
            pair = [str(values[index]) if index < len(values) else "none"
                    for values in (words, expected)]
            handle.write("  ".join(pair) + "\n")
    word_errors = word_differences(words, expected)

    # the model on the input that was sampled, states in units of the reference at the strobe
    reference = columns["v(refp)"] - columns["v(refn)"]
    sampled = edges - INPUT_LEAD
    x = np.interp(sampled, t, columns["v(inp)"] - columns["v(inn)"]) / np.interp(sampled, t, reference)
    (scale,) = before_strobe(t, columns["v(xdut.strobe)"], edges, [reference], vdd / 2, STROBE_LEAD)
    agreement = compare(x, codes, table["v1_strobe_v"] / scale, table["v2_strobe_v"] / scale,
                        params, FIRST_CODE, CODE_COUNT)

    flips = late_flips(t, edges, columns["v(xdut.strobe)"],
                       [columns["v(q_high)"], columns["v(q_low)"]], vdd / 2)

    figures |= {
        "power_mw": (power * 1e3, 4), "decimator_words": (len(expected), 0),
        "word_errors": (word_errors, 0), "model_mean_fs": (agreement.model_mean, 6),
        "model_error_fs": (agreement.model_error, 6), "state_error_fs": (agreement.state_error, 5),
        "v1_state_error_fs": (agreement.v1_error, 5), "input_mean_fs": (float(x[FIRST_CODE:].mean()), 6),
        "late_flips": (flips, 0),
    }
    return figures, codes.size


def main():
    run_dir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    xin = float(environment("SIGNOFF_XIN"))
    if not -1 <= xin <= 1:
        raise SystemExit(f"modulator: xin = {xin} is outside full scale")

    # input common mode from vdd/2, 0 unless a run asks for another
    text = os.environ.get("SIGNOFF_INPUT_CM_MV", "0")
    try:
        input_cm = float(text) * 1e-3
    except ValueError:
        raise SystemExit(f"modulator: SIGNOFF_INPUT_CM_MV = '{text}' is not a number")
    if not abs(input_cm) <= 0.3:
        raise SystemExit(f"modulator: input common mode {text} mV is beyond 300 mV of vdd/2")

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        source = Path(environment(name))
        target = run_dir / ("header.spice" if name == "SIGNOFF_HEADER" else "cells.spice")
        if source.resolve() != target.resolve():
            target.write_text(source.read_text())

    # VENSIG_PERIODS shortens the run for CPU timing only, VENSIG_REFERENCE
    # runs the same deck with the reference time-step settings, VENSIG_CODES=1
    # runs the transient alone for the codes of the whole run, and
    # VENSIG_TRTOL sets the bound alone. None of these runs prints a figure,
    # so none can stand in for the judged one.
    full = xin == FULL_INPUT
    judged = PERIODS if full else MEAN_CODES - 1
    periods = int(os.environ.get("VENSIG_PERIODS", judged))
    reference = os.environ.get("VENSIG_REFERENCE") == "1"
    trtol, max_step = (REFERENCE_TRTOL, REFERENCE_MAX_STEP) if reference else (TRTOL, MAX_STEP)
    trtol = int(os.environ.get("VENSIG_TRTOL", trtol))
    codes_only = os.environ.get("VENSIG_CODES") == "1" or "VENSIG_TRTOL" in os.environ
    write_deck(run_dir, xin, input_cm, periods, trtol, max_step)
    compile_decimator(run_dir)
    if periods != judged or reference or codes_only:
        seconds = simulate(run_dir)
        simulated = simulated_time(run_dir)
        length = START_UP + (judged + 1.5) * PERIOD
        try:
            _, table, _ = records(run_dir, vdd)
        except MeasureError as failure:
            raise SystemExit(f"modulator: {failure}")
        print(f"modulator timing run: {periods} periods, trtol {trtol}, maximum step "
              f"{max_step}, {table['code'].size} codes, {simulated * 1e6:.2f} us simulated "
              f"in {seconds:.1f} s of CPU; {seconds * length / simulated / 60:.1f} min "
              f"extrapolated to {judged} periods ({length * 1e6:.1f} us)")
        return 0

    # The model's block simulations run beside the transient, in their own
    # folders, so that no figure is taken from another bench.
    params = None
    if full:
        folder = run_dir / "model"
        folder.mkdir(exist_ok=True)
        with ThreadPoolExecutor(max_workers=1) as pool:
            found = pool.submit(blocks, folder)
            seconds = simulate(run_dir)
            try:
                params, rows, _ = parameters(found.result(), float(environment("SIGNOFF_TEMP")),
                                             BAND_HZ, mismatch_seed=None)
            except (MeasureError, ValueError) as failure:
                raise SystemExit(f"modulator: model parameters: {failure}")
        params = replace(params, temperature=None, ota_thermal=None, ota_flicker=None)
        write_parameters(folder / "parameters.txt", rows)
    else:
        seconds = simulate(run_dir)

    try:
        figures, count = measure(run_dir, xin, vdd, params)
    except MeasureError as failure:
        raise SystemExit(f"modulator: {failure}")

    print(f"modulator at xin {xin:+.3f} FS, input common mode {input_cm * 1e3:+.0f} mV: "
          f"{count} codes, {seconds:.0f} s of CPU in the transient")
    if full:
        print("modulator: the model runs with its noise off on the sampled input, with "
              f"parameters from its own block simulations in {run_dir / 'model'}")
    else:
        print(f"modulator: the model, the decimator and the power are judged at "
              f"{FULL_INPUT:+.2f} FS, so this run records the mean's codes alone")
    for name, (value, digits) in figures.items():
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    sys.exit(main())
