# ---------------------------------------------------------------------------
# decimator.py    Cocotb bench and reset test of the sinc3 decimator
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import sys
from pathlib import Path

from vensig import logged
from vensig.decimator_cases import codes_of, read_case
from vensig.sinc3 import sinc3
from vensig.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "decimator.sv"
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
TIME_LIMIT_S = 600


# ---------------------------------------------------------------------------
# Judging the words
# ---------------------------------------------------------------------------

def word_failures(expected, observed):
    """Words that differ, are missing or are extra; an unknown word differs."""
    differing = sum(1 for want, got in zip(expected, observed) if got != want)
    return differing + abs(len(expected) - len(observed))


def case_failures(result, items):
    """Failures of one case from the monitors' record and the case's codes.

    The codes taken between releases must be the case's codes in order, or
    the bench did not drive what the case says, and the case is not judged.
    """
    try:
        segments = result["segments"]
        long_valid = int(result["long_valid"])
        taken = [code for segment in segments for code in segment["codes"]]
        words = [segment["words"] for segment in segments]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"garbled case record: {error!r}") from error
    if taken != codes_of(items):
        raise MeasureError(f"{len(taken)} codes taken, not the case's "
                           f"{len(codes_of(items))} in order")

    failures = long_valid
    for segment, observed in zip(segments, words):
        failures += word_failures(sinc3(segment["codes"]), observed)
    return failures


def read_results(path, names):
    try:
        results = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not isinstance(results, dict) or results.get("complete") is not True:
        raise MeasureError(f"{path}: the cocotb run did not finish every case")
    missing = [name for name in names if name not in results.get("cases", {})]
    if missing:
        raise MeasureError(f"{path}: no record of {', '.join(missing)}")
    return results["cases"]


# ---------------------------------------------------------------------------
# Reset test output
# ---------------------------------------------------------------------------

def unknown_outputs(text):
    """The count printed by the reset test, which must have finished."""
    counts = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise MeasureError(f"{len(counts)} 'unknown_outputs' lines, one expected")
    if not re.search(r"^reset test finished$", text, re.MULTILINE):
        raise MeasureError("the reset test did not finish")
    return int(counts[0])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(command, log, cwd, environment=None):
    return logged.run("decimator", command, log, cwd, TIME_LIMIT_S, environment)


def reset_test(run_dir):
    binary = run_dir / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(RTL),
         str(BENCHES / "decimator_reset.sv")], run_dir / "reset_build.log", run_dir)
    text = run(["vvp", "-n", str(binary)], run_dir / "reset.log", run_dir)
    return unknown_outputs(text)


def cocotb_bench(run_dir, paths):
    from cocotb_tools.runner import get_runner

    build_dir = run_dir / "cocotb"
    results_path = run_dir / "decimator_results.json"
    results_path.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[RTL, BENCHES / "decimator_tb.sv"], hdl_toplevel="decimator_tb",
                 build_dir=build_dir, always=True, log_file=run_dir / "cocotb_build.log")

    # The runner hands its own sys.path to the simulator as PYTHONPATH
    for folder in (str(ROOT), str(BENCHES)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner.test(test_module="decimator_tb", hdl_toplevel="decimator_tb",
                build_dir=build_dir, test_dir=run_dir, log_file=run_dir / "cocotb.log",
                extra_env={"DECIMATOR_CASES": os.pathsep.join(map(str, paths)),
                           "DECIMATOR_RESULTS": str(results_path)})
    return read_results(results_path, [path.stem for path in paths])


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sim" / "decimator_bench"))
    run_dir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"decimator: {tool} is not on PATH")
    paths = sorted(CASES.glob("*.txt"))
    if not paths:
        raise SystemExit(f"decimator: no case in {CASES}")

    try:
        unknown = reset_test(run_dir)
        records = cocotb_bench(run_dir, paths)
        failures = 0
        for path in paths:
            count = case_failures(records[path.stem], read_case(path))
            print(f"case {path.stem}: {count} failures")
            failures += count
    except MeasureError as failure:
        raise SystemExit(f"decimator: {failure}")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
