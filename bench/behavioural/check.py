#!/usr/bin/env python3
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parents[1]))

from model import measure  # noqa: E402

DECK = BENCH / "loop.sp"
VECTORS = ["v(ref)", "v(div)", "v(vctrl)", "v(vtune)"]
STOP_TIME = 400e-9
THRESHOLD = 0.35  # vdd/2
LAST_CYCLES = 20
SETTLED = 25e-12

# ngspice can stop early and still exit with 0
FAILURE = re.compile(r"error|abort|too small|interrupted", re.IGNORECASE)


def simulate(folder):
    shutil.copy(DECK, folder / DECK.name)

    # The deck has no transistors, so the OSDI model library is not loaded.
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "loop.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed (exit {result.returncode}): "
                           + " | ".join(failed[:5]))

    waves = measure.read_wrdata(folder / "loop.txt", VECTORS)
    if waves["time"][-1] < STOP_TIME * (1 - 1e-6):
        raise RuntimeError(f"simulation stopped at {waves['time'][-1]:.4g} s")
    return waves


def report(waves):
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref)"], THRESHOLD, "rise")
    divider = measure.crossings(time, waves["v(div)"], THRESHOLD, "rise")
    if len(reference) < LAST_CYCLES + 1:
        raise ValueError(f"{len(reference)} reference edges, need {LAST_CYCLES + 1}")

    # PER CYCLE
    period = np.median(np.diff(reference))
    errors = measure.phase_errors(reference, divider, time[0], time[-1])
    vtune = np.interp(reference + period / 2, time, waves["v(vtune)"])
    print(f"{'cycle':>5} {'time_ns':>9} {'phase_error_ps':>15} {'vtune_v':>9}")
    for cycle, (edge, error, level) in enumerate(zip(reference, errors, vtune)):
        print(f"{cycle:5d} {edge * 1e9:9.3f} {error * 1e12:15.2f} {level:9.5f}")

    # SETTLING AND OVERSHOOT
    outside = np.flatnonzero(np.abs(errors) > SETTLED)
    settling = 0 if len(outside) == 0 else outside[-1] + 1
    opposite = -np.sign(errors[0]) * errors
    overshoot = max(opposite.max(), 0.0)

    # LAST CYCLES
    start = reference[-LAST_CYCLES - 1] - period / 2
    stop = reference[-1] + period / 2
    phase_error = measure.largest_phase_error(
        measure.phase_errors(reference, divider, start, stop))
    frequency_error = measure.frequency_error_ppm(
        measure.edge_frequency(divider, start, stop),
        measure.edge_frequency(reference, start, stop))

    if settling < len(errors):
        print(f"settling_cycles = {settling}")
    else:
        print("settling_cycles = not settled")
    print(f"overshoot_ps = {overshoot * 1e12:.2f}")
    print(f"overshoot_percent = {overshoot / abs(errors[0]) * 100:.1f}")
    print(f"phase_error_ps = {phase_error * 1e12:.3f}")
    print(f"freq_error_ppm = {frequency_error:.3f}")


def main():
    with tempfile.TemporaryDirectory(prefix="behavioural_loop_") as folder:
        try:
            report(simulate(Path(folder)))
        except (RuntimeError, ValueError, OSError) as failure:
            print(f"FAIL: {failure}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
