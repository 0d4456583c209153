import os
import subprocess

import cocotb

from model.search import holders
from rtl.tb.harness import Harness
from rtl.tb.test_pll_ctrl import WINDOW, assert_in_window, assert_predicted_band, band_reach, plant_data

LOSS_AFTER_CYCLES = 4 * WINDOW


async def serve(harness, arguments):
    """Run the bring-up program with its register accesses answered by the logic."""
    program = subprocess.Popen([os.environ["BRINGUP"]] + arguments, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, bufsize=1)
    try:
        for line in program.stdout:
            fields = line.split()
            if fields[0] == "R" and len(fields) == 2:
                value = await harness.read(int(fields[1], 16))
            elif fields[0] == "W" and len(fields) == 3:
                await harness.write(int(fields[1], 16), int(fields[2], 16))
                value = 0
            else:
                raise AssertionError(f"garbled request {line!r}")
            program.stdin.write(f"{value:08x}\n")
        code = program.wait(timeout=10)
    finally:
        if program.poll() is None:
            program.kill()
            program.wait()
    message = program.stderr.read().strip()
    harness.dut._log.info(message)
    return code, message


def upset_after_lock(harness):
    """Forces a 3% error some windows after lock, and lifts it once lost is set."""
    state = {"locked_for": 0, "done": False}

    def watch(bench):
        if state["done"]:
            return
        if bench.plant.forced_error is not None and int(bench.dut.lost.value):
            bench.plant.forced_error = None
            state["done"] = True
        elif bench.locked:
            state["locked_for"] += 1
            if state["locked_for"] == LOSS_AFTER_CYCLES:
                bench.plant.forced_error = -0.03

    harness.watch = watch


async def bring_up(dut, case, ratio, corner="tt", scale=1.0, fref=None):
    data = plant_data(corner, fref if fref is not None else 2.5e8 * scale)
    harness = Harness(dut, data)
    await harness.reset()
    if case == "relock":
        upset_after_lock(harness)
    code, message = await serve(harness, [case, str(ratio)])
    assert code == 0, f"bring-up {case} at N = {ratio} returned {code}: {message}"
    return harness


@cocotb.test()
@cocotb.parametrize(ratio=[16, 18, 20])
async def lock(dut, ratio):
    harness = await bring_up(dut, "lock", ratio)
    assert harness.locked
    assert_in_window(harness)


@cocotb.test()
async def override(dut):
    harness = await bring_up(dut, "override", 18)
    assert harness.locked


@cocotb.test()
async def relock(dut):
    harness = await bring_up(dut, "relock", 18)
    assert harness.locked


@cocotb.test()
@cocotb.parametrize(corner=["ss", "ff"], end=["low", "high"])
async def range_end(dut, corner, end):
    ratio, scale = (16, 0.97) if end == "low" else (20, 1.03)
    harness = await bring_up(dut, "range-end", ratio, corner, scale)
    held = holders(harness.plant.data, ratio)
    if held:
        assert harness.locked, f"the program reported failure although bands {held} hold the reference"
        assert_predicted_band(harness, ratio)
    if harness.locked:
        assert_in_window(harness)


@cocotb.test()
@cocotb.parametrize(side=["low", "high"])
async def out_of_range(dut, side):
    data = plant_data("tt")
    target = band_reach(data, 0)[0] * 0.85 if side == "low" else band_reach(data, 15)[1] * 1.15
    harness = await bring_up(dut, "too-" + side, 18, fref=target / 18)
    assert not harness.locked
