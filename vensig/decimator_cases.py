# ---------------------------------------------------------------------------
# decimator_cases.py    Code streams of the decimator bench
# ---------------------------------------------------------------------------

import random
import sys
from pathlib import Path

from vensig.sinc3 import code
from vensig.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RANDOM_SEED = 5120
CODES_PER_LINE = 32

# Bits of each code token, (q_high, q_low)
BITS = {"+1": (1, 1), "0": (0, 1), "-1": (0, 0), "bubble": (1, 0)}
EVENTS = ("reset", "en")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_case(path):
    """Items of a case file: code tokens, and (event, nanoseconds) pairs."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    items = []
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] in EVENTS:
            if len(words) != 2 or not words[1].isdigit() or int(words[1]) == 0:
                raise MeasureError(f"{path}:{number}: '{line}' is not '{words[0]} NS'")
            items.append((words[0], int(words[1])))
            continue
        for word in words:
            if word not in BITS:
                raise MeasureError(f"{path}:{number}: '{word}' is not a code")
            items.append(word)

    if not any(item in BITS for item in items):
        raise MeasureError(f"{path}: no code")
    return items


def codes_of(items):
    """Three-level codes of the code tokens, a bubble reading 0."""
    return [code(*BITS[item]) for item in items if item in BITS]


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def random_codes(generator, count):
    return generator.choices(["+1", "0", "-1", "bubble"], weights=[3, 3, 3, 1], k=count)


def case_text(description, items):
    lines = ["# " + "-" * 75, f"# {description}", "# " + "-" * 75, ""]
    run = []
    for item in items + [None]:
        if item in BITS:
            run.append(item)
            continue
        for start in range(0, len(run), CODES_PER_LINE):
            lines.append(" ".join(run[start:start + CODES_PER_LINE]))
        run = []
        if item is not None:
            lines.append(f"{item[0]} {item[1]}")
    return "\n".join(lines) + "\n"


def cases():
    generator = random.Random(RANDOM_SEED)
    return {
        f"random_seed_{RANDOM_SEED}": (
            f"1024 random codes and bubbles, seed {RANDOM_SEED}",
            random_codes(generator, 1024)),
        "positive_full_scale": ("400 codes of +1", ["+1"] * 400),
        "negative_full_scale": ("400 codes of -1", ["-1"] * 400),
        "zero": ("400 codes of 0", ["0"] * 400),
        "step_negative_to_positive": (
            "384 codes of -1, then 640 of +1",
            ["-1"] * 384 + ["+1"] * 640),
        "reset_mid_stream": (
            "random codes with rst_n pulses mid-word and just after a word",
            random_codes(generator, 700) + [("reset", 400)]
            + random_codes(generator, 384) + [("reset", 300)]
            + random_codes(generator, 520)),
        "en_pulse_mid_stream": (
            "random codes with en low for 2 us, then the rst_n pulse that restarts",
            random_codes(generator, 600) + [("en", 2000), ("reset", 400)]
            + random_codes(generator, 640)),
        "en_glitch": (
            "+1 codes, en low for 30 ns (less than a clk period), then rst_n",
            ["+1"] * 450 + [("en", 30), ("reset", 400)] + ["-1"] * 400),
    }


def main():
    CASES.mkdir(parents=True, exist_ok=True)
    for name, (description, items) in cases().items():
        (CASES / f"{name}.txt").write_text(case_text(description, items))
        print(f"{name}: {len(codes_of(items))} codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
