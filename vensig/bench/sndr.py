# ---------------------------------------------------------------------------
# sndr.py    Block simulations at a corner, then the loop model
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from vensig import model, noise, spectrum
from vensig.post.integrator_noise import BAND_LOW, SWITCHES
from vensig.post.integrator_step import EXPECTED, checked
from vensig.post.quantizer_threshold import measure as measure_thresholds
from vensig.settling import long_phase_steps, worst
from vensig.threshold import read_table as read_decisions
from vensig.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ["bias", "ota", "tgate", "comparator", "clock_generator", "dac_decoder", "integrator1"]

CODES = 65536
OVERSAMPLING = 128
INTEGRATE_WINDOW = 91e-9
ROUTING = 20e-15                # summing-node wiring of the integrate network
SWEEP = [-60, -40, -20, -12, -9, -6, -4, -3, -2, -1]
MISMATCH_SEED = 130
NOISE_SEED = 5120
THRESHOLD_TRAN = "tran 1n 7.95u 0 5n"
SHORT_THRESHOLD_TRAN = "tran 1n 4.05u 0 5n"
MIM_MATCHING = "sky130A/libs.tech/combined/continuous/models_global.spice"

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


def fail(message):
    raise SystemExit(f"sndr: {message}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def number(name):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        fail(f"{name} = '{text}' is not a number")
    if not np.isfinite(value):
        fail(f"{name} = '{text}' is not finite")
    return value


# ---------------------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------------------

def compose(deck, folder, header, cells):
    """Write a bench deck into its own folder, with the corner's header and cells."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text(SPICEINIT)
    title, _, body = deck.read_text().partition("\n")
    leaves = {f".include $ROOT/circuits/{cell}.spice" for cell in LEAVES}
    lines = [line for line in body.splitlines() if line.strip() not in leaves]
    if not any(line.strip() == ".include cells.spice" for line in lines):
        lines = [".include header.spice", ".include cells.spice"] + lines
    (folder / "run.sp").write_text(title + "\n" + "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n")


def start(folder):
    log = open(folder / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)


def finish(process, folder):
    code = process.wait()
    text = (folder / "ngspice.log").read_text(errors="replace")
    if code != 0:
        fail(f"ngspice exit {code} in {folder}, see ngspice.log")
    for marker in ("Error:", "error on line", "Simulation interrupted", "timestep too small"):
        if marker in text:
            fail(f"ngspice reported '{marker}' in {folder}, see ngspice.log")
    return text


def echoed(text, pattern, what):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines of {what} in the log, one expected")
    return float(found[0])


def kit_matching():
    path = Path(environment("PDK_ROOT")) / MIM_MATCHING
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read the MIM matching figure: {error}")
    found = re.findall(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", text)
    if len(found) != 1:
        fail(f"{path}: {len(found)} values of sw_mm_cmim")
    return float(found[0])


def shorten_threshold_run(deck):
    """End the threshold search after its middle common-mode block.

    The model reads the thresholds at the middle common mode alone, so the
    search stops after decision 18, whose phase 2 ends at 4.02 us.
    """
    text = deck.read_text()
    if text.count(THRESHOLD_TRAN) != 1:
        fail(f"{deck}: no line '{THRESHOLD_TRAN}' to shorten")
    deck.write_text(text.replace(THRESHOLD_TRAN, SHORT_THRESHOLD_TRAN))


def blocks(run_dir):
    """Block figures at the corner, each from a simulation in run_dir."""
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    cells = Path(environment("SIGNOFF_NETLIST")).read_text()
    names = {
        "quantizer_threshold": ROOT / "benches" / "quantizer_threshold.sp",
        "ota_loop": ROOT / "benches" / "ota_loop.sp",
        "integrator_step": ROOT / "benches" / "integrator_step.sp",
        "integrator_large": ROOT / "benches" / "integrator_large.sp",
        "integrator_noise": ROOT / "benches" / "integrator_noise.sp",
    }
    for name, deck in names.items():
        compose(deck, run_dir / name, header, cells)
    shorten_threshold_run(run_dir / "quantizer_threshold" / "run.sp")

    # the threshold search is the long run, so it runs beside the others
    quantizer = start(run_dir / "quantizer_threshold")
    logs = {}
    try:
        for name in list(names)[1:]:
            logs[name] = finish(start(run_dir / name), run_dir / name)
    except BaseException:
        quantizer.kill()
        raise
    logs["quantizer_threshold"] = finish(quantizer, run_dir / "quantizer_threshold")

    found = {}
    found["dc_gain_db"] = echoed(logs["ota_loop"], r"dc_gain_db = (\S+)", "dc_gain_db")
    found["gate_f"] = echoed(logs["ota_loop"], r"gate capacitance (\S+)", "gate capacitance")
    found["signal_gain"] = echoed(logs["integrator_noise"], r"signal_gain = (\S+)", "signal_gain")

    for kind in ("step", "large"):
        folder = run_dir / f"integrator_{kind}"
        steps = checked(long_phase_steps(folder / "step.txt"), EXPECTED[kind])
        slowest = worst(steps)
        found[f"{kind}_step_v"] = max(abs(step.step) for step in steps)
        found[f"{kind}_settle_s"] = slowest.settle_time

    try:
        results, _ = measure_thresholds(read_decisions(run_dir / "quantizer_threshold" / "decisions.txt"),
                                        modes=("md",))
    except (ValueError, KeyError) as error:
        raise MeasureError(f"quantizer_threshold: {error}") from error
    for name, key in (("threshold_high", "q_high"), ("threshold_low", "q_low")):
        value, nominal, _, _ = results["md", key]
        found[f"{name}_v"] = value
        found[f"{name}_fs"] = value / (4 * abs(nominal))

    raw = noise.read_raw(run_dir / "integrator_noise" / "noise.raw")
    found["contributors"] = noise.contributors(raw, 1e3)
    found["resistors"] = noise.resistor_noise(raw, "xdut.", 1e3)
    output = noise.split(raw, SWITCHES)
    summing = noise.split(noise.read_raw(run_dir / "integrator_noise" / "summing.raw"), SWITCHES)
    found["noise"] = output
    found["summing"] = summing
    return found


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def parameters(found, temperature, band_hz, mismatch_seed=MISMATCH_SEED):
    """Model parameters, and (name, value, unit, source) rows for parameters.txt.

    With mismatch_seed None the capacitors keep their drawn values.
    """
    nominal = model.Parameters()
    parasitic = found["gate_f"] + ROUTING
    gain = 10 ** (found["dc_gain_db"] / 20)
    settling = model.fit_settling((found["step_step_v"], found["step_settle_s"]),
                                  (found["large_step_v"], found["large_settle_s"]),
                                  INTEGRATE_WINDOW)
    thermal_in_band, flicker_in_band = noise.input_referred(found["noise"], BAND_LOW, band_hz)
    flicker = noise.flicker_fit(found["noise"], BAND_LOW, band_hz)
    thermal = noise.sampled_thermal(found["summing"], nominal.cs1, parasitic)
    matching = kit_matching()

    params = replace(
        nominal,
        cp1=parasitic, cp2=parasitic,
        ota1_gain=gain, ota2_gain=gain,
        settling=settling,
        temperature=temperature,
        ota_thermal=thermal,
        ota_flicker=model.Flicker(flicker.coefficient, flicker.exponent),
        thresholds=(found["threshold_high_fs"], found["threshold_low_fs"]),
    )
    if mismatch_seed is not None:
        params = model.mismatched(params, matching, np.random.default_rng(mismatch_seed))
    drawn = (f"Vensig architecture section 2, kit MIM matching seed {mismatch_seed}"
             if mismatch_seed is not None else "Vensig architecture section 2, as drawn")

    rows = [
        ("cs1",              params.cs1 * 1e12,        "pF",    drawn),
        ("ci1",              params.ci1 * 1e12,        "pF",    drawn),
        ("cs2",              params.cs2 * 1e12,        "pF",    drawn),
        ("cff",              params.cff * 1e12,        "pF",    drawn),
        ("ci2",              params.ci2 * 1e12,        "pF",    drawn),
        ("mim_matching",     matching * 1e2,           "%um",   "kit sw_mm_cmim"),
        ("cp",               parasitic * 1e15,         "fF",    "ota_loop input gate capacitance plus 20 fF routing"),
        ("ota_gain",         found["dc_gain_db"],      "dB",    "ota_loop extracted OTA, both integrators"),
        ("settle_small",     found["step_settle_s"] * 1e9, "ns", f"integrator_step {found['step_step_v']:.3f} V"),
        ("settle_large",     found["large_settle_s"] * 1e9, "ns", f"integrator_large {found['large_step_v']:.3f} V"),
        ("settling_tau",     settling.tau * 1e9,       "ns",    "fit to integrator_step and integrator_large"),
        ("slew_rate",        settling.slew_rate / 1e6, "V/us",  "fit to integrator_step and integrator_large"),
        ("integrate_window", INTEGRATE_WINDOW * 1e9,   "ns",    "phase 2 less the non-overlap gaps"),
        ("threshold_high",   found["threshold_high_v"] * 1e3, "mV", "quantizer_threshold schematic, middle common mode"),
        ("threshold_low",    found["threshold_low_v"] * 1e3,  "mV", "quantizer_threshold schematic, middle common mode"),
        ("temperature",      temperature,              "C",     "corner"),
        ("ota_thermal",      thermal,                  "V^2",   "integrator_noise summing node, a period at the input"),
        ("flicker_coefficient", flicker.coefficient,   "V^2",   "integrator_noise fit, input-referred density at 1 Hz"),
        ("flicker_exponent", flicker.exponent,         "",      "integrator_noise fit"),
        ("thermal_in_band",  thermal_in_band,          "V^2",   "integrator_noise input-referred, 78 Hz to band edge"),
        ("flicker_in_band",  flicker_in_band,          "V^2",   "integrator_noise input-referred, 78 Hz to band edge"),
        ("signal_gain",      found["signal_gain"],     "",      "integrator_noise, Cs1/Ci1 with the OTA"),
    ]
    return params, rows, flicker_in_band


def write_parameters(path, rows):
    with open(path, "w") as handle:
        handle.write("# name value unit source\n")
        for name, value, unit, source in rows:
            handle.write(f"{name:<20} {value:<14.6g} {unit or '-':<6} {source}\n")


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def run_tone(params, amplitude_dbfs, bin_, band_hz, seed=NOISE_SEED):
    x = spectrum.tone(amplitude_dbfs, bin_, CODES)
    rng = np.random.default_rng(seed)
    codes, _, v2 = model.simulate(x, params, rng)
    # a second-order loop whose v2 passes 4 FS has overloaded
    if np.max(np.abs(v2)) > 4:
        raise MeasureError(f"the loop overloads at {amplitude_dbfs} dBFS (|v2| reaches {np.max(np.abs(v2)):.2f} FS)")
    power = spectrum.power_spectrum(codes)
    return codes, v2, power, spectrum.figures(power, bin_, band_hz, model.SAMPLE_RATE)


def budget(params, bin_, amplitude_dbfs, band_hz, noise_terms, full):
    """(contributor, in-band V^2, SNR dB, source) rows of the error budget."""
    signal = model.VREF**2 * 10 ** (amplitude_dbfs / 10) / 2
    bare = replace(model.Parameters(), cs1=params.cs1, ci1=params.ci1, cs2=params.cs2,
                   cff=params.cff, ci2=params.ci2)
    alone = {
        "threshold": replace(bare, thresholds=params.thresholds),
        "leak": replace(bare, cp1=params.cp1, cp2=params.cp2, ota1_gain=params.ota1_gain,
                        ota2_gain=params.ota2_gain),
        "settling": replace(bare, settling=params.settling),
    }
    rows = [("quantization", run_tone(bare, amplitude_dbfs, bin_, band_hz)[3].noise_power, "model run")]
    for name, value in noise_terms:
        rows.append((name, value, "integral"))
    for name in ("threshold", "leak", "settling"):
        rows.append((name, run_tone(alone[name], amplitude_dbfs, bin_, band_hz)[3].noise_power, "model run"))
    rows.append(("distortion", full.harmonic_power, "model run, harmonics 2 to 9 of the whole model"))
    rows.append(("total", full.noise_power, "model run, whole model"))
    result = []
    for name, value, source in rows:
        volts = value if source == "integral" else value * model.VREF**2
        result.append((name, volts, 10 * np.log10(signal / volts) if volts > 0 else np.inf, source))
    return result


def write_outputs(run_dir, power, sweep, rows):
    frequency = np.arange(power.size) * model.SAMPLE_RATE / CODES
    with open(run_dir / "spectrum.txt", "w") as handle:
        handle.write("# frequency_hz power_dbfs\n")
        level = 10 * np.log10(np.maximum(power, 1e-30) / spectrum.FULL_SCALE_POWER)
        for f, p in zip(frequency, level):
            handle.write(f"{f:.3f} {p:.3f}\n")
    with open(run_dir / "sweep.txt", "w") as handle:
        handle.write("# amplitude_dbfs sndr_db\n")
        for amplitude, sndr in sweep:
            handle.write(f"{amplitude:.1f} {sndr:.3f}\n")
    with open(run_dir / "budget.txt", "w") as handle:
        handle.write("# contributor inband_v2 snr_db\n")
        handle.write("# quantization, threshold, leak and settling: model runs with that term alone\n")
        handle.write("# on, quantization included; ktc, ota_thermal and ota_flicker: integrals;\n")
        handle.write("# distortion (the bins of harmonics 2 to 9, noise in them included) and\n")
        handle.write("# total: the whole model at the judged tone\n")
        for name, volts, snr, _ in rows:
            handle.write(f"{name:<13} {volts:.4e} {snr:.2f}\n")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    run_dir = Path(environment("SIGNOFF_DIR"))
    temperature = number("SIGNOFF_TEMP")
    amplitude = number("SIGNOFF_AMPLITUDE_DBFS")
    tone_hz = number("SIGNOFF_TONE_HZ")
    band_hz = number("SIGNOFF_BAND_HZ")
    if amplitude > 0:
        fail(f"SIGNOFF_AMPLITUDE_DBFS = {amplitude} is above full scale")
    if not 0 < band_hz < model.SAMPLE_RATE / 2:
        fail(f"SIGNOFF_BAND_HZ = {band_hz} is outside 0 to half the sample rate")
    if not BAND_LOW < tone_hz < band_hz:
        fail(f"SIGNOFF_TONE_HZ = {tone_hz} is outside {BAND_LOW} Hz to the band edge")

    try:
        bin_ = spectrum.coherent_bin(tone_hz, model.SAMPLE_RATE, CODES)
        found = blocks(run_dir)
        params, rows, flicker_in_band = parameters(found, temperature, band_hz)
        write_parameters(run_dir / "parameters.txt", rows)

        codes, v2, power, judged = run_tone(params, amplitude, bin_, band_hz)
        gain = spectrum.quantizer_gain(v2, codes)
        a1, a2 = spectrum.ntf_denominator(gain)
        sweep = [(level, run_tone(params, level, bin_, band_hz)[3].sndr_db) for level in SWEEP]
        peak_amplitude, peak_sndr = spectrum.peak(sweep)

        ktc = model.ktc_variances(params)[0] * model.VREF**2 / OVERSAMPLING
        thermal = params.ota_thermal / OVERSAMPLING
        noise_terms = [("ktc", ktc), ("ota_thermal", thermal), ("ota_flicker", flicker_in_band)]
        budget_rows = budget(params, bin_, amplitude, band_hz, noise_terms, judged)
        write_outputs(run_dir, power, sweep, budget_rows)
    except (MeasureError, ValueError) as error:
        fail(str(error))

    print(f"sndr at {temperature:g} C: tone {bin_ * model.SAMPLE_RATE / CODES:.1f} Hz, "
          f"{judged.signal_dbfs:.2f} dBFS, {CODES} codes; the figures come from the model "
          f"fed by the extracted OTA and integrator 1 and the schematic quantizer")
    print("sndr: noise_uv and flicker_uv are estimates from .noise of integrator 1's integrate "
          "network (with kT/C for noise_uv), not from a periodic noise analysis")
    quietest = min(found["resistors"].values())
    print(f"sndr: {len(found['resistors'])} poly resistor bodies of OTA1 make thermal noise, "
          f"the least {quietest:.3e} V^2/Hz at the output at 1 kHz")
    for name, value in found["contributors"][:3]:
        print(f"sndr: flicker at 1 kHz from {name}: {value:.3e} V^2/Hz input-referred")
    print(f"sndr_db = {judged.sndr_db:.3f}")
    print(f"snr_db = {judged.snr_db:.3f}")
    print(f"sfdr_db = {judged.sfdr_db:.3f}")
    print(f"peak_sndr_db = {peak_sndr:.3f}")
    print(f"peak_amplitude_dbfs = {peak_amplitude:.1f}")
    print(f"quantizer_gain = {gain:.4f}")
    print(f"ntf_a1 = {a1:.4f}")
    print(f"ntf_a2 = {a2:.4f}")
    print(f"noise_uv = {1e6 * np.sqrt(ktc + thermal + flicker_in_band):.3f}")
    print(f"flicker_uv = {1e6 * np.sqrt(flicker_in_band):.3f}")
    print(f"ota_gain_db = {found['dc_gain_db']:.3f}")
    print(f"threshold_high_mv = {found['threshold_high_v'] * 1e3:.3f}")
    print(f"threshold_low_mv = {found['threshold_low_v'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
