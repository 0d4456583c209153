import argparse
import sys

from model import measure
from model.diagnose import BANDS, diagnose_band
from model.loop import run_loop
from model.ring import supply_sensitivity
from model.spice import Corner, SimulationError


def loop_bench():
    result = run_loop(Corner())
    print(f"band = {result['band']}")
    print(f"vlock_v = {result['vlock_v']:.4f}")
    print(f"first_error_ps = {result['first_error_ps']:.2f}")
    for key in ("phase_error_ps", "freq_error_ppm", "power_mw"):
        print(f"{key} = {result[key]:.4g}")


def supply_dc_bench():
    for key, value in supply_sensitivity(Corner()).items():
        print(f"{key} = {value:.4g}")


def diagnose_bench():
    corner = Corner()
    for band in BANDS:
        for key, value in diagnose_band(corner, band).items():
            print(f"{key} = {value:.4g}", flush=True)


JOBS = {"loop": loop_bench, "supply-dc": supply_dc_bench, "diagnose": diagnose_bench}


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
