# ---------------------------------------------------------------------------
# run_times.py    Run time of every item of a sign-off run
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

from vensig.wrdata import MeasureError


def items(root):
    """(item, seconds) for every run folder under root, in path order.

    A run folder is one that holds the command line of a tool run
    (a *.log.cmd file) and holds no other run folder, so that no time is
    counted twice. Its run time is the span of the modification times of
    every file below it, from the first file written to the last.
    """
    root = Path(root)
    if not root.is_dir():
        raise MeasureError(f"{root} is not a folder")
    folders = {path.parent for path in root.rglob("*.log.cmd")}
    leaves = [folder for folder in folders
              if not any(other != folder and folder in other.parents for other in folders)]
    found = []
    for folder in sorted(leaves):
        times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
        found.append((str(folder.relative_to(root)), max(times) - min(times)))
    if not found:
        raise MeasureError(f"no run folder under {root}")
    return found


def summary(found):
    """Sum of the run times and the longest item."""
    if not found:
        raise MeasureError("no items")
    total = sum(seconds for _, seconds in found)
    longest = max(found, key=lambda item: item[1])
    return total, longest


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m vensig.run_times RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    found = []
    try:
        for root in argv:
            found += [(f"{Path(root).name}/{item}", seconds) for item, seconds in items(root)]
        total, (name, seconds) = summary(found)
    except MeasureError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    width = max(len(item) for item, _ in found)
    for item, span in found:
        print(f"{item:<{width}}  {span:9.1f}")
    print(f"{'sum':<{width}}  {total:9.1f}")
    print(f"{'longest':<{width}}  {seconds:9.1f}  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
