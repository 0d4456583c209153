import copy
from pathlib import Path

import cocotb
import numpy as np

from model.plant import read_plant
from model.search import DECISIONS, decision_plant, holders, predict, rtl_parameter
from model.trim import SEARCH_CYCLES, SLOPE_CYCLES, quadratic_slope
from rtl.tb.harness import (BAND, CTRL, CTRL_BAND_OVERRIDE, CTRL_ENABLE, CTRL_ICP_OVERRIDE, CTRL_RELOCK,
                            ICP, STATE_FAILED, STATUS, TRIM, Harness)

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
NSEL = {16: 0, 18: 1, 20: 2}
WINDOW = 32
COLD_START_LIMIT_US = 5.0
HOLD_CYCLES = 4 * WINDOW
LOCK_CYCLES = rtl_parameter("LOCK_CYCLES")
TIME_OUT_MARGIN = 4
SEARCH_LIMIT_CYCLES = 1250   # 5 us at the nominal reference
OUTCOME_LIMIT_CYCLES = 2000  # 8 us
STATE_TRIM = 3
RANGE_MARGIN = 0.02  # range-end references this far inside or outside the coverage


def plant_data(name, fref=None):
    data = copy.deepcopy(read_plant(CASES / f"plant_{name}.json"))
    if fref is not None:
        data["fref_hz"] = fref
    return data


def control_word(ratio, extra=0):
    return CTRL_ENABLE | NSEL[ratio] << 2 | extra


async def start(dut, data, ratio, extra=0, before=None):
    """Reset, then enable the loop at a ratio."""
    harness = Harness(dut, data)
    await harness.reset()
    if before is not None:
        await before(harness)
    await harness.write(CTRL, control_word(ratio, extra))
    return harness


def state(harness):
    return int(harness.dut.registers.state.value)


async def lock(harness, limit_us=COLD_START_LIMIT_US):
    """Cycles from reset release to locked; fails past the limit."""
    limit = int(limit_us * 1e-6 / harness.plant.period) - (harness.cycles - harness.released)
    waited = await harness.until(lambda: harness.locked or state(harness) == STATE_FAILED, max(limit, 0))
    assert waited is not None and harness.locked, \
        f"no lock within {limit_us} us (state {state(harness)}, band {int(harness.dut.band.value)})"
    return harness.cycles - harness.released


def assert_in_window(harness):
    taps = harness.plant.taps
    assert taps[0] < harness.plant.vctrl < taps[2], \
        f"vctrl {harness.plant.vctrl:.3f} V outside the end taps {taps[0]:.3f} to {taps[2]:.3f} V"


async def hold(harness, cycles=HOLD_CYCLES):
    for _ in range(cycles):
        await harness.cycle()
        assert harness.locked, f"lock dropped {harness.cycles - harness.released} cycles after release"


def assert_predicted_band(harness, ratio):
    bands = sorted({outcome.band for outcome in predict(harness.plant.data, ratio) if not outcome.failed})
    band = int(harness.dut.band.value)
    assert band in bands, f"locked in band {band} where the plant's counts give {bands}"


def ring_error(harness, ratio):
    controls = harness.controls()
    frequency = harness.plant.band_frequency(controls.band, harness.plant.vtune)
    return frequency / (ratio * harness.plant.data["fref_hz"]) - 1


# COLD START

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], ratio=[16, 18, 20])
async def cold_start(dut, corner, ratio):
    harness = await start(dut, plant_data(corner), ratio)
    cycles = await lock(harness)
    microseconds = cycles * harness.plant.period * 1e6
    dut._log.info(f"lock_time_us = {microseconds:.3f} at {corner}, N = {ratio}")
    assert_predicted_band(harness, ratio)
    await hold(harness)
    assert_in_window(harness)
    assert abs(ring_error(harness, ratio)) < 1e-3


# REGISTER OVERRIDES

@cocotb.test()
async def band_and_icp_override(dut):
    data = plant_data("tt")
    target = 18 * data["fref_hz"]
    centre = [np.interp(data["taps_v"][1], data["vtune_v"], curve) for curve in data["f_hz"]]
    band = int(np.argmin(np.abs(np.array(centre) - target)))

    async def overrides(harness):
        await harness.write(BAND, band << 8)
        await harness.write(ICP, 40 << 8)

    harness = await start(dut, data, 18, CTRL_BAND_OVERRIDE | CTRL_ICP_OVERRIDE, overrides)
    await lock(harness)
    assert int(dut.band.value) == band and int(dut.icp.value) == 40
    assert (await harness.read(BAND)) & 0xF == band
    assert (await harness.read(ICP)) & 0xFF == 40
    await hold(harness)


@cocotb.test()
async def icp_override_takes_eight_bits(dut):
    """The override's top bit reaches the pump, and the bit above the field is dropped."""
    harness = Harness(dut, plant_data("tt"))
    await harness.reset()
    await harness.write(ICP, (0x1A5 << 8) | 0xFF)
    await harness.write(CTRL, CTRL_ICP_OVERRIDE)
    assert int(dut.icp.value) == 0xA5
    assert (await harness.read(ICP)) >> 8 == 0xA5


# LOSS OF LOCK

@cocotb.test()
async def loss_and_relock(dut):
    harness = await start(dut, plant_data("tt"), 18, CTRL_RELOCK)
    await lock(harness)
    harness.plant.forced_error = -0.03
    waited = await harness.until(lambda: int(dut.lost.value), 2 * WINDOW)
    harness.plant.forced_error = None
    assert waited is not None, "lost did not set under a 3% error"
    assert (await harness.read(STATUS)) & 2
    waited = await harness.until(lambda: harness.locked, int(5e-6 / harness.plant.period))
    assert waited is not None, "no relock after the error was removed"
    await harness.write(STATUS, 2)
    assert not int(dut.lost.value), "lost did not clear on writing 1"
    await hold(harness)


@cocotb.test()
@cocotb.parametrize(error=[-0.005, 0.02, -0.05])
async def frequency_error_after_lock(dut, error):
    """DR7: a ring off frequency with vtune railed must set lost within two windows."""
    harness = await start(dut, plant_data("tt"), 18)
    await lock(harness)
    await hold(harness, WINDOW)
    harness.plant.forced_error = error
    waited = await harness.until(lambda: int(dut.lost.value), 2 * WINDOW + 1)
    assert waited is not None, f"lost not set within two windows of a {error * 100:+.1f}% error"
    await harness.run(4 * WINDOW)
    assert not harness.locked


# REFERENCE AT THE RANGE ENDS

def band_reach(data, band):
    return data["f_hz"][band][-1], data["f_hz"][band][0]


async def predicted_outcome(harness, ratio):
    """A reference that a band holds locks in a band that the plant's counts give, with vctrl
    between the end taps; any other fails the way the counts give."""
    data = harness.plant.data
    outcomes = predict(data, ratio)
    held = holders(data, ratio)
    waited = await harness.until(lambda: harness.locked or state(harness) == STATE_FAILED, OUTCOME_LIMIT_CYCLES)
    assert waited is not None, f"neither locked nor failed within {OUTCOME_LIMIT_CYCLES} cycles"
    if held:
        assert harness.locked, f"failed although bands {held} hold the reference (counts give {sorted(outcomes)})"
        assert_predicted_band(harness, ratio)
        await hold(harness, 2 * WINDOW)
        assert_in_window(harness)
        return "locked"
    assert not harness.locked, "locked although no band holds the reference"
    status = await harness.read(STATUS)
    directions = {outcome.fail_high for outcome in outcomes if outcome.failed}
    assert status & 0x8, "search failed flag not set"
    assert bool(status & 0x10) in directions, f"fail direction {bool(status & 0x10)}, the counts give {directions}"
    return "failed"


@cocotb.test()
@cocotb.parametrize(corner=["ss", "ff"], end=["low", "high"])
async def reference_beyond_range_end(dut, corner, end):
    """N = 16 at 3% under and N = 20 at 3% over the nominal reference."""
    ratio, scale = (16, 0.97) if end == "low" else (20, 1.03)
    harness = await start(dut, plant_data(corner, 2.5e8 * scale), ratio)
    dut._log.info(f"{corner} {end}: {await predicted_outcome(harness, ratio)}")


def coverage_end(data, end):
    """The lowest frequency that a band holds between its end taps, or the highest."""
    taps = data["taps_v"]
    reach = [(np.interp(taps[2], data["vtune_v"], curve), np.interp(taps[0], data["vtune_v"], curve))
             for curve in data["f_hz"]]
    return min(low for low, _ in reach) if end == "low" else max(high for _, high in reach)


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], end=["low", "high"], side=["inside", "outside"])
async def reference_at_range_end(dut, corner, end, side):
    ratio = 16 if end == "low" else 20
    data = plant_data(corner)
    inward = 1 if (end == "low") == (side == "inside") else -1
    fref = coverage_end(data, end) * (1 + inward * RANGE_MARGIN) / ratio
    harness = await start(dut, plant_data(corner, fref), ratio)
    outcome = await predicted_outcome(harness, ratio)
    assert outcome == ("locked" if side == "inside" else "failed")


@cocotb.test()
@cocotb.parametrize(decision=sorted(DECISIONS), side=[0, 1], ratio=[16, 18, 20])
async def search_decision(dut, decision, side, ratio):
    """Plants of whole counts one count either side of each decision of the search."""
    base = plant_data("tt")
    expected = predict(decision_plant(base, ratio, decision, side), ratio, exact=True)
    other = predict(decision_plant(base, ratio, decision, 1 - side), ratio, exact=True)
    assert len(expected) == 1 and expected != other, "the plants do not sit either side of the decision"
    outcome = next(iter(expected))
    harness = await start(dut, decision_plant(base, ratio, decision, side), ratio)
    waited = await harness.until(lambda: state(harness) in (STATE_TRIM, STATE_FAILED), SEARCH_LIMIT_CYCLES)
    assert waited is not None, f"the search did not end within {SEARCH_LIMIT_CYCLES} cycles"
    band = int(dut.band.value)
    failed = state(harness) == STATE_FAILED
    assert (band, failed) == (outcome.band, outcome.failed), \
        f"band {band}{' failed' if failed else ''} where the counts give band {outcome.band}{' failed' if outcome.failed else ''}"
    if failed:
        assert bool((await harness.read(STATUS)) & 0x10) == outcome.fail_high, "wrong fail direction"


@cocotb.test()
async def search_ending_at_band_zero(dut):
    """R3-15: a target in band 0 takes the fifth count at the centre tap, and still locks in time.
    The tt curves are scaled so that 4.0 GHz lies just above band 0's centre."""
    data = plant_data("tt")
    scale = 4.0e9 / 1.005 / np.interp(data["taps_v"][1], data["vtune_v"], data["f_hz"][0])
    data["f_hz"] = [[value * scale for value in curve] for curve in data["f_hz"]]
    harness = await start(dut, data, 16)
    cycles = await lock(harness)
    assert int(dut.band.value) == 0, f"locked in band {int(dut.band.value)}"
    assert_predicted_band(harness, 16)
    dut._log.info(f"band 0: lock_time_us = {cycles * harness.plant.period * 1e6:.3f}")
    await hold(harness)
    assert_in_window(harness)


@cocotb.test()
@cocotb.parametrize(side=["low", "high"])
async def reference_out_of_range(dut, side):
    data = plant_data("tt")
    target = band_reach(data, 0)[0] * 0.85 if side == "low" else band_reach(data, 15)[1] * 1.15
    harness = await start(dut, plant_data("tt", target / 18), 18)
    # The limit is in cycles, as the low side runs the reference near 100 MHz.
    waited = await harness.until(lambda: state(harness) == STATE_FAILED, SEARCH_LIMIT_CYCLES)
    assert waited is not None, f"the search did not report failure within {SEARCH_LIMIT_CYCLES} cycles"
    status = await harness.read(STATUS)
    assert status & 0x8, "search failed flag not set"
    assert bool(status & 0x10) == (side == "high"), "wrong fail direction"
    assert not harness.locked
    assert {outcome.fail_high for outcome in predict(harness.plant.data, 18)} == {side == "high"}


# FALSE LOCK

async def short_band(dut, short):
    """The loop forced into a band that tops out short of the target."""
    data = plant_data("tt")
    centre = [np.interp(data["taps_v"][1], data["vtune_v"], curve) for curve in data["f_hz"]]
    band = int(np.argmin(np.abs(np.array(centre) - 4.5e9)))
    fref = band_reach(data, band)[1] / (1 - short) / 18

    async def force_band(harness):
        await harness.write(BAND, band << 8)

    return data, await start(dut, plant_data("tt", fref), 18, CTRL_BAND_OVERRIDE, force_band)


@cocotb.test()
@cocotb.parametrize(short=[0.0044, 0.0005])
async def band_short_of_target(dut, short):
    """R2-2, R3-13: a band that tops out short, vctrl at its rail; locked must stay low."""
    data, harness = await short_band(dut, short)
    seen = await harness.until(lambda: harness.locked, int(12e-6 / harness.plant.period))
    assert seen is None, f"locked asserted {short * 100:.2f}% short"
    assert harness.plant.vctrl < data["taps_v"][0], "vctrl did not rail"


@cocotb.test()
async def lock_time_out(dut):
    """The wait for lock in a band short of the target ends in FAILED after LOCK_CYCLES."""
    _, harness = await short_band(dut, 0.0044)
    waited = await harness.until(lambda: int(dut.pump_en.value), int(5e-6 / harness.plant.period))
    assert waited is not None, "loop never closed"
    closed = harness.cycles
    waited = await harness.until(lambda: state(harness) == STATE_FAILED, LOCK_CYCLES + TIME_OUT_MARGIN)
    elapsed = harness.cycles - closed
    assert waited is not None, f"not failed {elapsed} cycles after the loop closed, limit {LOCK_CYCLES} + {TIME_OUT_MARGIN}"
    assert elapsed >= LOCK_CYCLES - 1, f"failed after {elapsed} cycles, before LOCK_CYCLES {LOCK_CYCLES}"
    assert not harness.locked


# TRIM

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def trimmed_gain(dut, corner):
    """R3-8: the slope behind the trim, the quadratic's at the lock point, against the one that the
    plant's own tap frequencies give, within 5%."""
    worst = 0.0
    for ratio in (16, 18, 20):
        data = plant_data(corner)
        harness = await start(dut, data, ratio)
        waited = await harness.until(lambda: int(dut.pump_en.value), int(5e-6 / harness.plant.period))
        assert waited is not None, f"N = {ratio}: loop never closed"
        band = (await harness.read(BAND)) & 0xF
        trim = await harness.read(TRIM)
        measured, code = (trim & 0xFFF) / 2, trim >> 16 & 0xFF
        edges = SLOPE_CYCLES / data["fref_hz"] / 2
        counts = [harness.plant.band_frequency(band, tap) * edges for tap in data["taps_v"]]
        own = quadratic_slope(*counts, ratio)
        worst = max(worst, abs(measured / own - 1))
        dut._log.info(f"{corner} N = {ratio}: band {band}, slope {measured} against {own:.1f}, icp code {code}")
    assert worst < 0.05, f"trimmed slope {worst * 100:.1f}% from the plant's"


# TEMPERATURE

@cocotb.test()
@cocotb.parametrize(order=["cold_to_hot", "hot_to_cold"])
async def calibrated_at_other_temperature(dut, order):
    """R2-1: calibrated at one temperature end and run at the other; stay locked or relock."""
    calibrated, running = ("tt_cold", "tt_hot") if order == "cold_to_hot" else ("tt_hot", "tt_cold")
    for ratio in (16, 18, 20):
        harness = await start(dut, plant_data(calibrated), ratio, CTRL_RELOCK)
        await lock(harness)
        harness.plant.drift_to(plant_data(running), 1000)
        await harness.run(1000)
        waited = await harness.until(lambda: harness.locked, int(6e-6 / harness.plant.period))
        assert waited is not None, f"N = {ratio}: not locked after moving to {running}"
        dut._log.info(f"N = {ratio}: lost {int(dut.lost.value)}")
        await hold(harness)
        assert_in_window(harness)
