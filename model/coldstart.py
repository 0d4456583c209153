import json
import tempfile
from pathlib import Path

from model.spice import ROOT, SimulationError

RATIOS = (16, 18, 20)


def lock_times(plant_path, folder=None):
    """Reset release to locked in us for N = 16, 18 and 20, the logic in Icarus driving the plant."""
    from rtl.bench import BenchError, run_cocotb

    plant_path = Path(plant_path).resolve()
    if not plant_path.is_file():
        raise SimulationError(f"{plant_path}: no such plant file")
    (ROOT / "build").mkdir(exist_ok=True)
    folder = Path(folder).resolve() if folder else Path(tempfile.mkdtemp(prefix="coldstart_", dir=ROOT / "build"))
    times_path = folder.parent / f"{folder.name}_lock_times.json"
    times_path.unlink(missing_ok=True)
    try:
        cases = run_cocotb("rtl.tb.test_cold_start", folder,
                           {"PLANT_FILE": str(plant_path), "LOCK_TIMES": str(times_path)})
    except BenchError as failure:
        raise SimulationError(str(failure)) from None
    missed = [name for name, passed in cases if not passed]
    if missed or len(cases) != len(RATIOS):
        raise SimulationError(f"cold start on {plant_path.name} did not lock: {', '.join(missed) or 'cases missing'}")
    times = json.loads(times_path.read_text())
    return {ratio: float(times[str(ratio)]) for ratio in RATIOS}


def main():
    import sys

    worst = 0.0
    for path in sys.argv[1:]:
        times = lock_times(path, ROOT / "build" / "coldstart" / Path(path).stem)
        for ratio, microseconds in times.items():
            print(f"lock_time_{Path(path).stem}_n{ratio}_us = {microseconds:.3f}")
        worst = max(worst, *times.values())
    print(f"lock_time_us = {worst:.3f}")


if __name__ == "__main__":
    main()
