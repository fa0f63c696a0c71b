# ---------------------------------------------------------------------------
# modulator.py    Whole-modulator transient: mean code and power
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from vensig.codes import average_power, mean_error, rising_edges, sample_codes
from vensig.wrdata import MeasureError, read_columns

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "modulator.sp"

PERIODS = 288
PERIOD = 2 / 10.24e6
START_UP = 1e-6 + 26.25 / 10.24e6     # trelease of benches/modulator.sp
FIRST_CODE = 32
CODE_COUNT = 256
MAX_STEP = "5n"

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

COLUMNS = ["time", "v(vdd)", "i(vsupply)", "v(refp)", "i(vrefp)", "v(refn)",
           "i(vrefn)", "v(ibias)", "v(rst_n)", "v(clk_bit)", "v(q_high)", "v(q_low)",
           "v(xdut.v2p)", "v(xdut.v2n)"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"modulator: {name} is not set")
    return value


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def write_deck(run_dir, xin, periods):
    deck = DECK.read_text().replace("$ROOT", str(ROOT))
    (run_dir / "params.spice").write_text(
        f".param xin     = {xin}\n"
        f".param periods = {periods}\n"
        f".param tmax    = {MAX_STEP}\n")
    (run_dir / "run.sp").write_text(deck)
    (run_dir / ".spiceinit").write_text(SPICEINIT)


def simulate(run_dir):
    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (run_dir / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SystemExit(f"modulator: ngspice exit {result.returncode}, see {run_dir}/ngspice.log")
    for marker in ("Error:", "error on line", "Simulation interrupted", "timestep too small"):
        if marker in text:
            raise SystemExit(f"modulator: ngspice reported '{marker}', see {run_dir}/ngspice.log")
    usage = os.times()
    return usage.children_user + usage.children_system


def simulated_time(run_dir):
    (t,) = read_columns(run_dir / "modulator.dat", ["time"])
    return float(t[-1])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def measure(run_dir, xin, vdd):
    (t, supply, i_supply, refp, i_refp, refn, i_refn, ibias, rst_n, clk_bit,
     q_high, q_low, v2p, v2n) = read_columns(run_dir / "modulator.dat", COLUMNS)

    release = rising_edges(t, rst_n, vdd / 2)
    if release.size != 1:
        raise MeasureError(f"{release.size} rst_n releases, one expected")
    codes, edges = sample_codes(t, clk_bit, q_high, q_low, vdd, after=release[0])
    mean, error = mean_error(codes, xin, FIRST_CODE, CODE_COUNT)

    # power over the codes that are judged, supply and reference pins alike;
    # ibias is a current source, so its pin voltage times 10 uA
    start, stop = edges[FIRST_CODE], edges[FIRST_CODE + CODE_COUNT - 1]
    power = (average_power(t, supply, i_supply, start, stop)
             + average_power(t, refp, i_refp, start, stop)
             + average_power(t, refn, i_refn, start, stop)
             + 10e-6 * float(ibias[(t >= start) & (t <= stop)].mean()))

    with open(run_dir / "codes.txt", "w") as handle:
        handle.write("# code  clk_bit_edge_s  v2_at_edge_v\n")
        v2 = (v2p - v2n)
        for code, edge in zip(codes, edges):
            handle.write(f"{code:+d} {edge:.9e} {float(np.interp(edge, t, v2)):+.6f}\n")
    return mean, error, power * 1e3, codes.size


def main():
    run_dir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    xin = float(environment("SIGNOFF_XIN"))
    if not -1 <= xin <= 1:
        raise SystemExit(f"modulator: xin = {xin} is outside full scale")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        source = Path(environment(name))
        target = run_dir / ("header.spice" if name == "SIGNOFF_HEADER" else "cells.spice")
        if source.resolve() != target.resolve():
            target.write_text(source.read_text())

    # VENSIG_PERIODS shortens the run for CPU timing only; such a run prints
    # no figure, so it can never stand in for the judged one
    periods = int(os.environ.get("VENSIG_PERIODS", PERIODS))
    write_deck(run_dir, xin, periods)
    seconds = simulate(run_dir)
    if periods != PERIODS:
        simulated = simulated_time(run_dir)
        full = START_UP + (PERIODS + 1.5) * PERIOD
        print(f"modulator timing run: {periods} periods, {simulated * 1e6:.2f} us simulated "
              f"in {seconds:.1f} s of CPU; {seconds * full / simulated / 60:.1f} min "
              f"extrapolated to {PERIODS} periods ({full * 1e6:.1f} us)")
        return 0
    try:
        mean, error, power_mw, count = measure(run_dir, xin, vdd)
    except MeasureError as failure:
        raise SystemExit(f"modulator: {failure}")

    print(f"modulator at xin {xin:+.3f} FS: {count} codes, {seconds:.0f} s of CPU")
    print(f"mean_code_fs = {mean:.6f}")
    print(f"mean_error_fs = {error:.6f}")
    print(f"power_mw = {power_mw:.4f}")


if __name__ == "__main__":
    sys.exit(main())
