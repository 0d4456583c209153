import numpy as np

from model import measure
from model.spice import Corner, SimulationError, prepare, printed, run, run_many

REFERENCE_HZ = 250e6
RATIO = 18
NSEL = {16: (0, 0), 18: (1, 0), 20: (0, 1)}
ICP_CODE = 32
WINDOW_MARGIN = 0.15
LEAD_S = 200e-12
RELEASE_S = 3e-9
PROBE_S = 7e-9
CYCLES = 100
LAST_CYCLES = 20
MAX_STEP_S = 4e-12
WORKERS = 2


# BAND AND LOCK VOLTAGE

def ring_frequency(corner, band, vtune):
    folder = prepare(corner, f"tune_b{band}_v{vtune:.3f}")
    return folder, "bench/vco_tune.sp", {"band": band, "vt": f"{vtune:.4f}", "dv": 0,
                                          "maxstep": f"{MAX_STEP_S:.1e}"}


def tune(corner, jobs):
    logs = run_many([ring_frequency(corner, band, vtune) for band, vtune in jobs], WORKERS)
    return {job: printed(log, "freq_ghz") * 1e9 for job, log in zip(jobs, logs)}


def find_lock_point(corner, target_hz):
    """Band whose curve holds the target, and the tuning voltage that gives it."""
    low, high = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    middle = corner.vdd / 2
    centres = tune(corner, [(band, middle) for band in range(16)])
    ranked = sorted(range(16), key=lambda band: abs(centres[(band, middle)] - target_hz))

    for band in ranked[:3]:
        points = np.linspace(low, high, 5)
        curve = tune(corner, [(band, float(v)) for v in points])
        frequency = np.array([curve[(band, float(v))] for v in points])
        if np.any(np.diff(frequency) >= 0):
            raise SimulationError(f"band {band} tuning curve is not monotonic: {frequency}")
        if frequency[-1] <= target_hz <= frequency[0]:
            vlock = float(np.interp(target_hz, frequency[::-1], points[::-1]))
            return band, vlock, dict(zip(points, frequency))
    raise SimulationError(f"no band holds {target_hz / 1e9:.3f} GHz at {corner.name}")


# LOOP RUNS

def write_table(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def loop_settings(corner, band, vlock, tref, stop):
    nsel0, nsel1 = NSEL[RATIO]
    return {"band": band, "vlock": f"{vlock:.5f}", "tref": f"{tref:.6e}", "trelease": f"{RELEASE_S:.3e}",
            "nsel0": nsel0, "nsel1": nsel1, "icp": ICP_CODE, "tstop": f"{stop:.4e}",
            "maxstep": f"{MAX_STEP_S:.1e}"}


def waveforms(folder, vdd):
    data = measure.read_wrdata(folder / "loop.txt", ["v(ref)", "v(div)", "v(clk0)", "v(vctrl)", "i(vdd)"])
    time = data["time"]
    return {
        "time": time,
        "ref": measure.crossings(time, data["v(ref)"], vdd / 2, "rise"),
        "div": measure.crossings(time, data["v(div)"], vdd / 2, "rise"),
        "clk0": measure.crossings(time, data["v(clk0)"], vdd / 2, "rise"),
        "vctrl": data["v(vctrl)"],
        "current": -data["i(vdd)"],
    }


def reference_delay(wave, probe):
    """Source delay that puts the first reference edge at the detector 200 ps ahead of
    the first divider edge after the reset, less the fixture's own delay."""
    first = wave["div"][wave["div"] > RELEASE_S]
    arrival = wave["ref"][wave["ref"] > probe]
    if first.size == 0 or first[0] >= probe:
        raise SimulationError("no divider edge came between the reset and the probe edge")
    if arrival.size == 0:
        raise SimulationError("the probe reference edge did not reach the detector")
    return first[0] - LEAD_S - (arrival[0] - probe)


def run_loop(corner):
    target = RATIO * REFERENCE_HZ
    band, vlock, curve = find_lock_point(corner, target)

    # The first divider edge comes from the reset release and the ring's phase alone, so
    # a run whose only reference edge comes later times it exactly. That late edge also
    # gives the delay of the reference fixture.
    folder = prepare(corner, "loop_first_edge")
    probe = RELEASE_S + PROBE_S
    run(folder, "bench/loop.sp", loop_settings(corner, band, vlock, probe, probe + 1e-9))
    tref = reference_delay(waveforms(folder, corner.vdd), probe)

    # CLOSED-LOOP RUN
    folder = prepare(corner, "loop_closed")
    start = tref
    stop = start + CYCLES / REFERENCE_HZ + 0.5e-9
    run(folder, "bench/loop.sp", loop_settings(corner, band, vlock, tref, stop))
    wave = waveforms(folder, corner.vdd)

    last = start + (CYCLES - LAST_CYCLES) / REFERENCE_HZ - 0.25 / REFERENCE_HZ
    end = start + CYCLES / REFERENCE_HZ
    errors = measure.phase_errors(wave["ref"], wave["div"], start - 0.25 / REFERENCE_HZ, end)
    tail = measure.phase_errors(wave["ref"], wave["div"], last, end)
    frequency = measure.edge_frequency(wave["clk0"], last, end + 0.25 / REFERENCE_HZ)
    power = measure.mean_power(wave["time"], wave["current"], corner.vdd, last, end)

    write_table(corner.folder / "loop_errors.csv", ["cycle", "phase_error_ps"],
                enumerate(errors * 1e12))
    write_table(corner.folder / "tuning.csv", ["vtune_v", "freq_ghz"],
                ((v, f / 1e9) for v, f in sorted(curve.items())))

    return {
        "band": band,
        "vlock_v": vlock,
        "first_error_ps": errors[0] * 1e12,
        "phase_error_ps": measure.largest_phase_error(tail) * 1e12,
        "freq_error_ppm": measure.frequency_error_ppm(frequency, target),
        "power_mw": power * 1e3,
        "errors_ps": errors * 1e12,
        "curve": curve,
    }
