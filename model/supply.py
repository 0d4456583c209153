from model import measure
from model.ring import shared_lock_point as ring_lock_point
from model.spice import prepare, run_many

TARGETS_HZ = {"4g0": 4.0e9, "5g0": 5.0e9}
RIPPLE_HZ = 100e6
RIPPLE_PP_V = 0.010
# 12 ns of settling and two ripple periods: on the lock points of the clean-clone run on
# commit d15de79 at tt they read 1.585 and 1.436 ps at 4.0 and 5.0 GHz against 1.531 and
# 1.359 ps from 25 ns and three periods, in 58% of the time (bench notes, "CI time").
SETTLE_S = 12e-9
RIPPLE_PERIODS = 2
RECORD_STOP_S = SETTLE_S + RIPPLE_PERIODS / RIPPLE_HZ
MAX_STEP_S = 4e-12
ICP_CODE = 32
PHASES = ("clk0", "clk90", "clk180", "clk270")
# One worker, because signoff runs every bench at every corner at once and the three
# closed loops, the longest runs, must keep a core each.
WORKERS = 1


def lock_point(corner, target_hz):
    """Band and tuning voltage that put the ring on target_hz at this corner."""
    band, vtune, _ = ring_lock_point(corner, target_hz, f"lock_{target_hz / 1e9:.1f}g")
    return band, vtune


def ripple_run(corner, label, band, vtune, step):
    folder = prepare(corner, f"supply_{label}_{step * 1e12:g}ps")
    settings = {"band": band, "vlock": f"{vtune:.5f}", "icp": ICP_CODE, "ripple": RIPPLE_PP_V,
                "fripple": f"{RIPPLE_HZ:.4e}", "tsettle": f"{SETTLE_S:.4e}",
                "tstop": f"{RECORD_STOP_S:.4e}", "maxstep": f"{step:.1e}"}
    return folder, "bench/supply.sp", settings


def read_record(folder, vdd):
    names = [f"v({phase})" for phase in PHASES] + ["v(vtune)", "v(vdd)"]
    data = measure.read_wrdata(folder / "supply.txt", names)
    time = data["time"]

    fits = {}
    for phase in PHASES:
        edges = measure.crossings(time, data[f"v({phase})"], vdd / 2, "rise")
        fits[phase] = measure.ripple_jitter(edges, RIPPLE_HZ, SETTLE_S, RECORD_STOP_S)
    worst_phase, _ = measure.worst({phase: fit.amplitude for phase, fit in fits.items()})
    clk0 = measure.crossings(time, data["v(clk0)"], vdd / 2, "rise")

    # vtune carries the ripple as well, so its drift and level come from the same fit.
    vtune = measure.fit_ripple(time, data["v(vtune)"], RIPPLE_HZ)
    across = measure.fit_ripple(time, data["v(vdd)"] - data["v(vtune)"], RIPPLE_HZ)

    amplitude = fits[worst_phase].amplitude
    return {
        "phases_pp_ps": {phase: fit.peak_to_peak * 1e12 for phase, fit in fits.items()},
        "sj_pp_ps": fits[worst_phase].peak_to_peak * 1e12,
        "s_per_v": measure.fractional_sensitivity(amplitude, RIPPLE_HZ, RIPPLE_PP_V / 2),
        "f_ghz": measure.edge_frequency(clk0, SETTLE_S, RECORD_STOP_S) / 1e9,
        "vtune_drift_mv": vtune.drift() * 1e3,
        "vdd_vtune_v": across.level(),
    }


def run_supply(corner, steps=(MAX_STEP_S,)):
    """Ripple records at every target and step, keyed by (label, step)."""
    points = {label: lock_point(corner, target) for label, target in TARGETS_HZ.items()}
    cases = [(label, step) for label in TARGETS_HZ for step in steps]
    jobs = [ripple_run(corner, label, *points[label], step) for label, step in cases]
    run_many(jobs, WORKERS)

    results = {}
    for (label, step), (folder, _, _) in zip(cases, jobs):
        results[(label, step)] = dict(read_record(folder, corner.vdd), band=points[label][0],
                                      vtune_v=points[label][1])
    return results
