from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

from model.plant import Controls, read_plant
from rtl.tb.harness import Harness

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CYCLES = 24
SETTLE = 3  # the detector's first pair and the two flip-flops


def standing_error(harness, lag):
    """Ring exactly at N fref, its divider edge lag after the reference, the pump off."""
    plant = harness.plant
    plant.forced_error = 0.0
    plant.bias_time = 0.0
    edges = (plant.period + lag - plant.data["divider_delay_s"]) * 9 * plant.data["fref_hz"]
    plant.half_phase = np.ceil(edges) - edges
    plant.half_edges = -int(np.ceil(edges)) % 9
    # the reference edges during reset left up open; a lead starts with a divider edge
    # just before the first reference edge, so that every pair is a lead
    plant.up_since, plant.reset_at = None, None
    plant.down_since = plant.time + lag if lag < 0 else None
    harness.controls = lambda: Controls(bias_en=1, div_rstb=1, nsel=1)


async def wide_reads(dut, lag, corner="tt"):
    """The flag as lock_detect reads it, one a cycle, and the plant's phase errors."""
    harness = Harness(dut, read_plant(CASES / f"plant_{corner}.json"))
    await harness.reset()
    standing_error(harness, lag)
    reads = []
    for _ in range(CYCLES):
        await harness.cycle()
        reads.append(int(dut.wide_fall.value))
    return reads[SETTLE:], harness.phase_errors[-CYCLES:][SETTLE:]


@cocotb.test()
async def divider_lead_0p3ns_read_every_cycle(dut):
    reads, errors = await wide_reads(dut, -0.3e-9)
    assert all(abs(error + 0.3e-9) < 5e-12 for error in errors), f"phase errors {errors}"
    assert reads == [1] * len(reads), f"wide read {reads}"


@cocotb.test()
async def divider_lead_1ns_read_every_cycle(dut):
    reads, _ = await wide_reads(dut, -1e-9, "ss")
    assert reads == [1] * len(reads), f"wide read {reads}"


@cocotb.test()
async def reference_lead_0p3ns_read_every_cycle(dut):
    reads, errors = await wide_reads(dut, 0.3e-9, "ff")
    assert all(abs(error - 0.3e-9) < 5e-12 for error in errors), f"phase errors {errors}"
    assert reads == [1] * len(reads), f"wide read {reads}"


@cocotb.test()
async def short_pulses_leave_it_clear(dut):
    # a flag left set before the loop starts must be cleared and stay clear
    dut.wide.value = 1
    reads, _ = await wide_reads(dut, 0.05e-9)
    assert reads == [0] * len(reads), f"wide read {reads}"
    assert int(dut.wide.value) == 0


@cocotb.test()
async def clear_once_a_cycle_after_the_fall(dut):
    harness = Harness(dut, read_plant(CASES / "plant_tt.json"))
    await harness.reset()
    rises = []

    async def watch():
        while True:
            await RisingEdge(dut.wide_clear)
            rises.append(int(dut.refclk.value))

    watcher = cocotb.start_soon(watch())
    await harness.run(10)
    watcher.cancel()
    await Timer(1, unit="ps")
    assert len(rises) == 10 and set(rises) == {0}, f"wide_clear rose {len(rises)} times, refclk at {rises}"
