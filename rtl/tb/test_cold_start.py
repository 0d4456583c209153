import copy
import json
import os
from pathlib import Path

import cocotb

from model.coldstart import SETTLED_S, settling_cycle
from model.plant import read_plant
from rtl.tb.test_pll_ctrl import WINDOW, hold, lock, start

SETTLE_LIMIT_US = 20.0

# The error must stay inside for longer than the loop's ringing period at a tenth of the
# pump (about 150 cycles at tt), so a swing that passes through 25 ps is not taken as settled.
SETTLED_CYCLES = 256


async def settle(harness, limit_us=SETTLE_LIMIT_US):
    """Cycles from reset release until the plant's phase error stays within 25 ps, taken once
    it has stayed there for SETTLED_CYCLES; fails past the limit."""
    limit = round(limit_us * 1e-6 / harness.plant.period)
    while True:
        errors = harness.phase_errors[harness.released:]
        settled = settling_cycle(errors)
        inside = 0 if settled is None else len(errors) - settled
        if inside >= SETTLED_CYCLES:
            return settled
        assert len(errors) < limit, \
            f"phase error not within {SETTLED_S * 1e12:.0f} ps for {SETTLED_CYCLES} cycles within {limit_us} us"
        await harness.run(min(SETTLED_CYCLES - inside, limit - len(errors)))


@cocotb.test()
@cocotb.parametrize(ratio=[16, 18, 20])
async def cold_start_on_file(dut, ratio):
    """Reset release to lock, and to the plant's phase error settled, on the plant file that the model bench names."""
    harness = await start(dut, copy.deepcopy(read_plant(os.environ["PLANT_FILE"])), ratio)
    cycles = await lock(harness)
    await hold(harness, WINDOW)
    settled = await settle(harness)

    path = Path(os.environ["COLD_START_TIMES"])
    times = json.loads(path.read_text()) if path.exists() else {}
    times[str(ratio)] = {"lock_time_us": cycles * harness.plant.period * 1e6,
                         "settle_time_us": settled * harness.plant.period * 1e6}
    path.write_text(json.dumps(times))
