# ---------------------------------------------------------------------------
# flow.py    Decimator through the stock flow, slack and violations
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

from vensig import logged
from vensig.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow" / "decimator" / "config.mk"
SDC = ROOT / "flow" / "decimator" / "constraint.sdc"
SLACK_SCRIPT = ROOT / "flow" / "decimator" / "slack.tcl"
WORK = ROOT / "build" / "flow" / "decimator"
RESULTS = WORK / "results" / "sky130hd" / "decimator" / "base"
LOGS = WORK / "logs" / "sky130hd" / "decimator" / "base"

CORES = 2
FLOW_LIMIT_S = 3300
SLACK_LIMIT_S = 300
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"flow: {name} is not set")
    return value


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

def worst_slack(text):
    """Worse of the setup and hold slack printed by slack.tcl, in ns.

    OpenSTA gives a huge slack when no path is constrained, so a slack of
    1e6 ns or more, or no endpoint, is taken as a failed report.
    """
    values = {}
    for name in ("endpoints", "setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{len(found)} '{name}' lines, one expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} reads '{found[0]}'") from None
        if not math.isfinite(values[name]) or abs(values[name]) >= 1e6:
            raise MeasureError(f"{name} reads '{found[0]}', no constrained path")
    if values["endpoints"] < 1:
        raise MeasureError("no timing endpoint")
    return min(values["setup_slack_ns"], values["hold_slack_ns"])


def route_violations(text):
    """Violations left by the detailed router, from its last count in the log."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise MeasureError("no count of violations in the routing log")
    if "Complete detail routing" not in text:
        raise MeasureError("the routing log does not reach the end of detailed routing")
    return int(counts[-1])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(command, log, environment=None, limit=FLOW_LIMIT_S):
    return logged.run("flow", command, log, ROOT, limit, environment)


def flow(run_dir, flow_home):
    # A fresh build every time, so a stale database can never be judged
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    variables = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"], run_dir / "flow.log", variables)
    return time.monotonic() - start


def slack(run_dir, corner, liberty):
    variables = dict(os.environ,
                     SLACK_ODB=str(RESULTS / "6_final.odb"),
                     SLACK_SPEF=str(RESULTS / "6_final.spef"),
                     SLACK_SDC=str(SDC),
                     SLACK_LIBERTY=str(liberty))
    for name in ("SLACK_ODB", "SLACK_SPEF"):
        if not Path(variables[name]).is_file():
            raise SystemExit(f"flow: {variables[name]} is missing")
    text = run(["openroad", "-exit", "-no_splash", "-threads", "1", str(SLACK_SCRIPT)],
               run_dir / f"slack_{corner}.log", variables, SLACK_LIMIT_S)
    for marker in ("[ERROR", "Error:"):
        if marker in text:
            raise SystemExit(f"flow: '{marker}' in {run_dir}/slack_{corner}.log")
    return worst_slack(text)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sim" / "flow_bench"))
    run_dir.mkdir(parents=True, exist_ok=True)
    flow_home = environment("FLOW_HOME")
    library = Path(environment("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise SystemExit(f"flow: {tool} is not on PATH")

    seconds = flow(run_dir, flow_home)
    try:
        slow = slack(run_dir, "slow", library / LIBERTY["slow"])
        fast = slack(run_dir, "fast", library / LIBERTY["fast"])
        route_log = LOGS / "5_2_route.log"
        if not route_log.is_file():
            raise MeasureError(f"{route_log} is missing")
        violations = route_violations(route_log.read_text(errors="replace"))
    except MeasureError as failure:
        raise SystemExit(f"flow: {failure}")

    print(f"flow: {seconds / 60:.1f} minutes on {CORES} cores, results in {RESULTS}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
