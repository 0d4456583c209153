import argparse
import sys

from model import measure
from model.loop import LAST_CYCLES, run_loop
from model.ring import supply_sensitivity
from model.temperature import temperature_drift
from model.vco import vco_figures
from model.spice import Corner, SimulationError


def loop_bench():
    result = run_loop(Corner())
    print(f"band = {result['band']}")
    print(f"vlock_v = {result['vlock_v']:.4f}")
    print(f"first_error_ps = {result['first_error_ps']:.2f}")
    print(f"cycles = {result['cycles']}")
    settled = result["settle_cycles"]
    print(f"settle_cycles = {result['cycles'] if settled is None else settled}")
    print(f"spare_cycles = {result['cycles'] - LAST_CYCLES - (result['cycles'] if settled is None else settled)}")
    for key in ("phase_error_ps", "freq_error_ppm", "power_mw"):
        print(f"{key} = {result[key]:.4g}")


def vco_bench():
    for key, value in vco_figures(Corner()).items():
        print(f"{key} = {value:.4g}")


def supply_dc_bench():
    for key, value in supply_sensitivity(Corner()).items():
        print(f"{key} = {value:.4g}")


def temperature_bench():
    for key, value in temperature_drift(Corner()).items():
        print(f"{key} = {value:.4g}")


JOBS = {"loop": loop_bench, "supply-dc": supply_dc_bench, "temperature": temperature_bench, "vco": vco_bench}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("job", choices=sorted(JOBS))
    arguments = parser.parse_args()
    try:
        JOBS[arguments.job]()
    except (SimulationError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
