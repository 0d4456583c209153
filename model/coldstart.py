import json
import re
import tempfile
from pathlib import Path

from model import trim
from model.spice import ROOT, SimulationError

RATIOS = (16, 18, 20)
FIGURES = ("lock_time_us", "settle_time_us")
SETTLED_S = 25e-12
REFERENCE_S = 4e-9

# SCHEDULE
# The logic's fixed waits, which the model's count lengths add to.
BIAS_CYCLES = 64
CLOSE_CYCLES = 32  # the pump's references settle after the trim's last code step
APPROXIMATION_COUNTS = 4  # at the centre tap, a fifth when the search ends at band 0
BRACKET_COUNTS = 2  # the chosen band's end taps, and the next band's when it may hold the target
QUIET_CYCLES = 4 * 32  # lock after four quiet windows


def shortest_schedule_us():
    """Reset release to the earliest lock that the search, slope counts and lock detector allow."""
    search = (APPROXIMATION_COUNTS + BRACKET_COUNTS) * (trim.SETTLE_CYCLES + trim.SEARCH_CYCLES)
    slope = 2 * (trim.SETTLE_CYCLES + trim.SLOPE_CYCLES)
    return (BIAS_CYCLES + search + slope + CLOSE_CYCLES + QUIET_CYCLES) * REFERENCE_S * 1e6


def check_schedule(times):
    """A lock sooner than the schedule means the logic does not count for the model's lengths."""
    shortest = shortest_schedule_us()
    early = {ratio: figures["lock_time_us"] for ratio, figures in times.items()
             if figures["lock_time_us"] < shortest}
    if early:
        raise SimulationError(f"locked at {', '.join(f'{value:.3f} us at N = {ratio}' for ratio, value in early.items())}, "
                              f"before the {shortest:.3f} us that the count lengths allow")


def settling_cycle(errors, limit=SETTLED_S):
    """First cycle after which every phase error stays within limit; None if the last is outside.
    A cycle in which the detector closed no edge pair counts as outside."""
    outside = [index for index, error in enumerate(errors) if error is None or not abs(error) <= limit]
    if not outside:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return outside[-1] + 1


def cold_start(plant_path, folder=None, ratios=RATIOS):
    """Reset release to locked, and to the plant's phase error settled within 25 ps, in us
    for each ratio, the logic in Icarus driving the plant."""
    from rtl.bench import BenchError, run_cocotb

    plant_path = Path(plant_path).resolve()
    if not plant_path.is_file():
        raise SimulationError(f"{plant_path}: no such plant file")
    unknown = set(ratios) - set(RATIOS)
    if not ratios or unknown:
        raise SimulationError(f"cold start ratios must be among {list(RATIOS)}, not {sorted(ratios)}")
    (ROOT / "build").mkdir(exist_ok=True)
    folder = Path(folder).resolve() if folder else Path(tempfile.mkdtemp(prefix="coldstart_", dir=ROOT / "build"))
    times_path = folder.parent / f"{folder.name}_times.json"
    times_path.unlink(missing_ok=True)
    pattern = "|".join(str(ratio) for ratio in sorted(ratios))
    try:
        cases = run_cocotb("rtl.tb.test_cold_start", folder,
                           {"PLANT_FILE": str(plant_path), "COLD_START_TIMES": str(times_path)},
                           test_filter=rf"cold_start_on_file/ratio=({pattern})$")
    except BenchError as failure:
        raise SimulationError(str(failure)) from None

    missed = [name for name, passed in cases if not passed]
    if missed or len(cases) != len(ratios):
        raise SimulationError(f"cold start on {plant_path.name} did not lock and settle: "
                              f"{', '.join(missed) or 'cases missing'}")
    try:
        times = json.loads(times_path.read_text())
        times = {ratio: {figure: float(times[str(ratio)][figure]) for figure in FIGURES} for ratio in ratios}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"{times_path}: cold start times not read ({error!r})") from None
    check_schedule(times)
    return times


def main():
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m model.coldstart")
    parser.add_argument("plants", nargs="+", type=Path)
    parser.add_argument("--ratios", type=int, nargs="+", default=list(RATIOS))
    arguments = parser.parse_args()
    worst = dict.fromkeys(FIGURES, 0.0)
    for path in arguments.plants:
        times = cold_start(path, ROOT / "build" / "coldstart" / path.stem, arguments.ratios)
        for ratio, figures in times.items():
            for figure, microseconds in figures.items():
                name = re.sub(r"_us$", f"_{path.stem}_n{ratio}_us", figure)
                print(f"{name} = {microseconds:.3f}")
                worst[figure] = max(worst[figure], microseconds)
    for figure, microseconds in worst.items():
        print(f"{figure} = {microseconds:.3f}")


if __name__ == "__main__":
    main()
