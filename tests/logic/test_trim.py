import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge

from harness import record

from waiquad import model

VECTORS = 600


def vectors():
    """Counts over the whole range, dense near the code's edges, and the degenerate cases."""
    chooser = random.Random(7)
    cases = [(500, 500, 16), (520, 500, 30), (0, 0, 16), (2047, 0, 30), (0, 2047, 16), (0, 2047, 30)]
    for n in range(model.N_MIN, model.N_MAX + 1):
        for units in range(7, 25):
            difference = max(1, round(n * model.TRIM_CONSTANT / (model.TRIM_SCALE * (units + 0.5))))
            for offset in (-1, 0, 1):
                low = chooser.randrange(0, 1024)
                cases.append((low, min(2047, low + max(1, difference + offset)), n))
    while len(cases) < VECTORS:
        low = chooser.randrange(0, 2048)
        cases.append((low, chooser.randrange(0, 2048), chooser.randrange(model.N_MIN, model.N_MAX + 1)))
    return cases


@cocotb.test()
async def trim_rule(dut):
    cocotb.start_soon(Clock(dut.clk, 4, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.count_low.value = 0
    dut.count_high.value = 0
    dut.n.value = 16
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)

    mismatches = []
    cases = vectors()
    for low, high, n in cases:
        dut.count_low.value = low
        dut.count_high.value = high
        dut.n.value = n
        dut.start.value = 1
        for cycle in range(24):
            await RisingEdge(dut.clk)
            if cycle == 0:
                dut.start.value = 0
            await ReadOnly()
            if dut.done.value == 1:
                break
        else:
            mismatches.append((low, high, n, "no answer"))
            await RisingEdge(dut.clk)
            continue
        got = (int(dut.code.value), bool(dut.saturated.value))
        if got != model.trim_code(low, high, n):
            mismatches.append((low, high, n, got, model.trim_code(low, high, n)))
        await RisingEdge(dut.clk)
    record("trim_rule", vectors=len(cases), mismatches=len(mismatches))
    assert not mismatches, f"{len(mismatches)} of {len(cases)} codes differ from the trim rule, first {mismatches[:5]}"
