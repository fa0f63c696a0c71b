# ---------------------------------------------------------------------------
# decimator_tb.py    Cocotb driver and monitors of the decimator bench
# ---------------------------------------------------------------------------

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, with_timeout

from vensig.decimator_cases import BITS, codes_of, read_case
from vensig.sinc3 import code

CLK_PERIOD_PS = 97656          # 10.24 MHz
EN_DELAY_NS = 500
BIAS_WAIT_NS = 2000
EVENT_DELAY_NS = 37            # after the clk_bit edge, inside phase 2
RELEASE_DELAY_NS = 1           # after the rising clk edge
BIT_PERIOD_NS = 195.3125


# ---------------------------------------------------------------------------
# Monitors
# ---------------------------------------------------------------------------

class Monitor:
    """Codes taken and words given, split at each release of reset."""

    def __init__(self, dut):
        self.dut = dut
        self.segments = []
        self.long_valid = 0
        self.tasks = [cocotb.start_soon(watch()) for watch in
                      (self.watch_releases, self.watch_codes, self.watch_words,
                       self.watch_valid)]

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def watch_releases(self):
        while True:
            await RisingEdge(self.dut.rst_b)
            self.segments.append({"codes": [], "words": []})

    async def watch_codes(self):
        while True:
            await RisingEdge(self.dut.clk_bit)
            if not self.segments:
                raise RuntimeError("clk_bit rose before the first release")
            taken = code(self.dut.q_high.value, self.dut.q_low.value)
            self.segments[-1]["codes"].append(taken)

    async def watch_words(self):
        while True:
            await RisingEdge(self.dut.valid)
            await ReadOnly()
            value = self.dut.data.value
            word = value.to_signed() if value.is_resolvable else None
            if not self.segments:
                raise RuntimeError("valid rose before the first release")
            self.segments[-1]["words"].append(word)

    # valid is read at each falling clk_bit edge, so a pulse longer than one
    # bit period is seen high twice in a row
    async def watch_valid(self):
        previous = False
        while True:
            await FallingEdge(self.dut.clk_bit)
            value = self.dut.valid.value
            high = not value.is_resolvable or bool(int(value))
            if high and previous:
                self.long_valid += 1
            previous = high


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------

async def release(dut):
    await RisingEdge(dut.clk)
    await Timer(RELEASE_DELAY_NS, "ns")
    dut.rst_n.value = 1


async def strobe(dut):
    """The falling clk edge in phase 1, when the quantizer bits change."""
    while True:
        await FallingEdge(dut.clk)
        if int(dut.clk_bit.value) == 0:
            return


async def drive(dut, items):
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.q_high.value, dut.q_low.value = BITS["0"]

    # start-up sequence
    await Timer(EN_DELAY_NS, "ns")
    dut.en.value = 1
    await Timer(BIAS_WAIT_NS, "ns")
    await release(dut)

    for item in items:
        if item in BITS:
            await strobe(dut)
            dut.q_high.value, dut.q_low.value = BITS[item]
            await RisingEdge(dut.clk_bit)
            continue

        event, nanoseconds = item
        await Timer(EVENT_DELAY_NS, "ns")
        if event == "reset":
            dut.rst_n.value = 0
            await Timer(nanoseconds, "ns")
            await release(dut)
        else:
            dut.en.value = 0
            await Timer(nanoseconds, "ns")
            dut.en.value = 1

    # Stop clk_bit after the last code's bit period, so that no code beyond
    # the case is taken and the last valid is still read at a falling edge
    await FallingEdge(dut.clk_bit)
    await Timer(EVENT_DELAY_NS, "ns")
    dut.rst_n.value = 0
    await Timer(100, "ns")


def time_limit_ns(items):
    codes = len(codes_of(items))
    events = sum(item[1] for item in items if item not in BITS)
    return int(EN_DELAY_NS + BIAS_WAIT_NS + events + (codes + 64) * 1.5 * BIT_PERIOD_NS)


# ---------------------------------------------------------------------------
# Test
# ---------------------------------------------------------------------------

@cocotb.test()
async def decimator_cases(dut):
    paths = [Path(path) for path in os.environ["DECIMATOR_CASES"].split(os.pathsep)]
    results_path = Path(os.environ["DECIMATOR_RESULTS"])
    results = {"cases": {}, "complete": False}

    Clock(dut.clk, CLK_PERIOD_PS, unit="ps").start()

    for path in paths:
        items = read_case(path)
        dut.rst_n.value = 0
        dut.en.value = 0
        await Timer(100, "ns")

        monitor = Monitor(dut)
        await with_timeout(drive(dut, items), time_limit_ns(items), "ns")
        monitor.stop()

        results["cases"][path.stem] = {"segments": monitor.segments,
                                       "long_valid": monitor.long_valid}
        results_path.write_text(json.dumps(results))
        dut._log.info("%s: %d segments, %d words", path.stem, len(monitor.segments),
                      sum(len(segment["words"]) for segment in monitor.segments))

    results["complete"] = True
    results_path.write_text(json.dumps(results))
