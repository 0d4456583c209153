from model.loop import MAX_STEP_S, WINDOW_MARGIN, WORKERS
from model.spice import prepare, printed, run_many

SUPPLY_STEP_V = 0.010
BANDS = (0, 9, 15)


def supply_sensitivity(corner):
    """Fractional frequency change per volt of vdd, with vtune held from vdd as the filter holds it."""
    ends = {"low": WINDOW_MARGIN, "high": corner.vdd - WINDOW_MARGIN}
    cases = [(band, end, step) for band in BANDS for end in ends for step in (-SUPPLY_STEP_V, 0.0, SUPPLY_STEP_V)]
    jobs = []
    for band, end, step in cases:
        folder = prepare(corner, f"supply_b{band}_{end}_{step * 1e3:+.0f}mV")
        settings = {"band": band, "vt": f"{ends[end]:.4f}", "dv": f"{step:.4f}", "maxstep": f"{MAX_STEP_S:.1e}"}
        jobs.append((folder, "bench/vco_tune.sp", settings))
    frequency = {case: printed(log, "freq_ghz") for case, log in zip(cases, run_many(jobs, WORKERS))}

    result = {}
    for band in BANDS:
        for end in ends:
            low, middle, high = (frequency[(band, end, step)] for step in (-SUPPLY_STEP_V, 0.0, SUPPLY_STEP_V))
            result[f"f_b{band}_{end}_ghz"] = middle
            result[f"s_b{band}_{end}_per_v"] = (high - low) / (middle * 2 * SUPPLY_STEP_V)
    return result
