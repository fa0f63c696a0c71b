# ---------------------------------------------------------------------------
# logged.py    Tool runs with a log and a time limit
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path


def run(bench, command, log, cwd, limit, environment=None):
    """Run command with its output in log; a missing tool, a time-out or an error stops the bench."""
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                    env=environment, timeout=limit)
        except FileNotFoundError:
            raise SystemExit(f"{bench}: {command[0]} is not on PATH")
        except subprocess.TimeoutExpired:
            raise SystemExit(f"{bench}: {command[0]} timed out, see {log}")
    if result.returncode != 0:
        raise SystemExit(f"{bench}: {command[0]} exit {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")
