import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

from model.trim import SLOPE_CYCLES, TRIM_GAIN, icp_code, target_count

SLOPES = list(range(1, 160)) + [200, 300, 500, 1000, 1500]

# With the ratio port at its top (N = 30) the numerator passes 16 bits for slopes over 3435.
# Every such quotient lies under the fixed codes, so only the quotient itself shows the bit.
PORT_TOP = 15
WIDE_SLOPES = [3436, 3600, 3836]


async def trim(dut, ratio, low, centre, high):
    dut.ratio.value = ratio
    dut.count_low.value, dut.count_centre.value, dut.count_high.value = low, centre, high
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    await RisingEdge(dut.clk)
    for _ in range(40):
        await RisingEdge(dut.clk)
        if int(dut.done.value):
            return int(dut.code.value), int(dut.slope.value), int(dut.bad.value)
    raise AssertionError("the trim never finished")


@cocotb.test()
async def code_matches_the_model(dut):
    """Every slope from both half windows gives exactly model/trim.py's code."""
    cocotb.start_soon(Clock(dut.clk, 4, unit="ns").start())
    dut.override.value = 0
    dut.override_code.value = 0
    dut.rst_n.value = 0
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    misses = []
    for ratio in (8, 9, 10):
        target = target_count(2 * ratio)
        for slope in SLOPES:
            # target at or above the centre count: the fast half window
            fast = (target + slope, target, max(target - 3, 0))
            # target below the centre count: the slow half window
            slow = (target + 9, target + 4, target + 4 - slope)
            for low, centre, high in (fast, slow):
                if high < 0:
                    continue
                code, measured, bad = await trim(dut, ratio, low, centre, high)
                if bad or measured != slope or code != icp_code(2 * ratio, slope):
                    misses.append((ratio, slope, low, centre, high, code, measured))
    assert not misses, f"{len(misses)} codes differ from the model, first {misses[0]}"


@cocotb.test()
async def counts_that_do_not_fall_are_bad(dut):
    cocotb.start_soon(Clock(dut.clk, 4, unit="ns").start())
    for low, centre, high in ((500, 520, 480), (520, 500, 510), (500, 500, 480)):
        _, _, bad = await trim(dut, 9, low, centre, high)
        assert bad, f"counts {low}, {centre}, {high} accepted"


@cocotb.test()
async def numerator_holds_the_ratio_ports_top(dut):
    cocotb.start_soon(Clock(dut.clk, 4, unit="ns").start())
    dut.override.value = 0
    dut.rst_n.value = 0
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    target = SLOPE_CYCLES * PORT_TOP
    for slope in WIDE_SLOPES:
        code, measured, bad = await trim(dut, PORT_TOP, target + 9, target + 4, target + 4 - slope)
        expected = (2 * TRIM_GAIN * 2 * PORT_TOP + slope) // (2 * slope)
        assert not bad and measured == slope
        assert int(dut.quotient.value) == expected, f"slope {slope}: quotient {int(dut.quotient.value)}, not {expected}"
        assert code == icp_code(2 * PORT_TOP, slope)
