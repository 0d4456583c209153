import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

from model.trim import (ICP_CODES, SLOPE_CYCLES, TRIM_GAIN, discriminant, icp_code, lock_slope,
                        target_count)

SEED = 33
RANDOM_CASES = 400

# With the ratio port at its top (N = 30) the numerator passes 17 bits.
PORT_TOP = 15


async def trim(dut, ratio, low, centre, high):
    dut.ratio.value = ratio
    dut.count_low.value, dut.count_centre.value, dut.count_high.value = low, centre, high
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    await RisingEdge(dut.clk)
    for _ in range(60):
        await RisingEdge(dut.clk)
        if int(dut.done.value):
            return int(dut.code.value), int(dut.slope.value), int(dut.bad.value)
    raise AssertionError("the trim never finished")


async def reset(dut):
    cocotb.start_soon(Clock(dut.clk, 4, unit="ns").start())
    dut.override.value = 0
    dut.override_code.value = 0
    dut.start.value = 0
    dut.rst_n.value = 0
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1


def falling_counts(generator, target):
    """Three falling tap counts about a target: slopes of 2 to 400 edges a half window on
    either side, bent either way."""
    fast = generator.randint(2, 400)
    slow = generator.randint(2, 400)
    centre = target + generator.randint(-300, 300)
    return centre + fast, centre, max(centre - slow, 0)


def check(misses, ratio, counts, result):
    code, slope, bad = result
    expected = lock_slope(*counts, 2 * ratio)
    if bad or slope != min(expected, 4095) or code != icp_code(2 * ratio, expected):
        misses.append((ratio, counts, code, slope, icp_code(2 * ratio, expected), expected))


@cocotb.test()
async def code_matches_the_model(dut):
    """Falling counts of every shape give exactly model/trim.py's slope and code."""
    await reset(dut)
    generator = random.Random(SEED)
    misses = []
    for ratio in (8, 9, 10):
        target = target_count(2 * ratio)
        for _ in range(RANDOM_CASES // 3):
            counts = falling_counts(generator, target)
            if counts[2] >= counts[1]:
                continue
            check(misses, ratio, counts, await trim(dut, ratio, *counts))
    assert not misses, f"{len(misses)} codes differ from the model, first {misses[0]}"


@cocotb.test()
async def straight_counts_give_their_slope(dut):
    """Counts on a straight line give the half window's own slope, doubled."""
    await reset(dut)
    for slope in (3, 40, 150, 900):
        target = target_count(18)
        code, measured, bad = await trim(dut, 9, target + slope, target, target - slope)
        assert not bad and measured == 2 * slope, f"slope {slope}: read {measured}"
        assert code == icp_code(18, 2 * slope)


@cocotb.test()
async def flat_end_takes_the_top_code(dut):
    """A target beyond the quadratic's turning point has no slope, and the code goes to its top."""
    await reset(dut)
    target = target_count(18)
    counts = (target + 400, target + 50, target + 45)
    assert discriminant(*counts, 18) < 0
    code, measured, bad = await trim(dut, 9, *counts)
    assert not bad and measured == 0 and code == ICP_CODES - 1


@cocotb.test()
async def counts_that_do_not_fall_are_bad(dut):
    await reset(dut)
    for low, centre, high in ((500, 520, 480), (520, 500, 510), (500, 500, 480)):
        _, _, bad = await trim(dut, 9, low, centre, high)
        assert bad, f"counts {low}, {centre}, {high} accepted"


@cocotb.test()
async def numerator_holds_the_ratio_ports_top(dut):
    await reset(dut)
    target = SLOPE_CYCLES * PORT_TOP
    for slope in (1, 2, 5):
        counts = (target + slope, target, target - slope)
        code, measured, bad = await trim(dut, PORT_TOP, *counts)
        expected = (4 * TRIM_GAIN * 2 * PORT_TOP + 2 * slope) // (4 * slope)
        assert not bad and measured == 2 * slope
        assert int(dut.quotient.value) == expected, f"slope {slope}: quotient {int(dut.quotient.value)}, not {expected}"
        assert code == icp_code(2 * PORT_TOP, 2 * slope)
