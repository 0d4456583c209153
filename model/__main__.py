import argparse
import sys

from model import measure
from model.loop import run_loop
from model.quadrature import quadrature, settling, write_spacings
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


def quadrature_bench():
    corner = Corner()
    result, errors = quadrature(corner)
    write_spacings(corner.folder / "quadrature.csv", errors)
    for key, value in result.items():
        print(f"{key} = {value:.4g}")


def quadrature_settling_bench():
    for key, value in settling(Corner()).items():
        print(f"{key} = {value:.4g}")


JOBS = {"loop": loop_bench, "supply-dc": supply_dc_bench, "quadrature": quadrature_bench,
        "quadrature-settling": quadrature_settling_bench}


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
