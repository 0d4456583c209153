import copy
import json
import os
from pathlib import Path

import cocotb

from model.plant import read_plant
from rtl.tb.test_pll_ctrl import WINDOW, hold, lock, start


@cocotb.test()
@cocotb.parametrize(ratio=[16, 18, 20])
async def cold_start_on_file(dut, ratio):
    """Reset release to lock on the plant file that the model bench names."""
    harness = await start(dut, copy.deepcopy(read_plant(os.environ["PLANT_FILE"])), ratio)
    cycles = await lock(harness)
    await hold(harness, WINDOW)
    path = Path(os.environ["LOCK_TIMES"])
    times = json.loads(path.read_text()) if path.exists() else {}
    times[str(ratio)] = cycles * harness.plant.period * 1e6
    path.write_text(json.dumps(times))
