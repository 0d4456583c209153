import numpy as np

from model import measure
from model.ring import lock_point
from model.spice import SimulationError, prepare, run

REFERENCE_HZ = 250e6
RATIO = 18
NSEL = {16: (0, 0), 18: (1, 0), 20: (0, 1)}
ICP_CODE = 32
LEAD_S = 200e-12
RELEASE_S = 3e-9
PROBE_S = 7e-9
CYCLES = 55
LAST_CYCLES = 20
SETTLED_PS = 25
MAX_STEP_S = 4e-12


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


def settling_cycle(errors, limit):
    """First cycle after which every phase error stays within limit; None if never."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > limit)
    if outside.size == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1)


# The fine run's charge tolerance, against ngspice's default of 1e-14 C
FINE_CHARGE_C = 1e-17


def tolerance(folder, fine):
    line = f".options chgtol={FINE_CHARGE_C:.0e}" if fine else "* default charge tolerance"
    (folder / "tolerance.spice").write_text(line + "\n")
    return folder


def run_loop(corner, fine=False):
    target = RATIO * REFERENCE_HZ
    band, vlock, _ = lock_point(corner, target)

    # The first divider edge comes from the reset release and the ring's phase alone, so
    # a run whose only reference edge comes later times it exactly. That late edge also
    # gives the delay of the reference fixture.
    folder = tolerance(prepare(corner, "loop_first_edge"), fine)
    probe = RELEASE_S + PROBE_S
    run(folder, "bench/loop.sp", loop_settings(corner, band, vlock, probe, probe + 1e-9))
    tref = reference_delay(waveforms(folder, corner.vdd), probe)

    # CLOSED-LOOP RUN
    folder = tolerance(prepare(corner, "loop_closed"), fine)
    period = 1 / REFERENCE_HZ
    stop = tref + CYCLES * period + 0.5e-9
    run(folder, "bench/loop.sp", loop_settings(corner, band, vlock, tref, stop))
    wave = waveforms(folder, corner.vdd)

    # The last 20 reference edges at the detector, and exactly 20 periods from the first.
    reference = measure.window(wave["ref"], tref - period / 4, tref + (CYCLES - 0.5) * period)
    if len(reference) != CYCLES:
        raise SimulationError(f"{len(reference)} reference edges reached the detector, expected {CYCLES}")
    errors = measure.phase_errors(reference, wave["div"], reference[0], reference[-1])
    last = reference[-LAST_CYCLES - 1]
    end = reference[-1]
    tail = errors[-LAST_CYCLES:]
    frequency = measure.cycle_frequency(wave["clk0"], last, end)
    power = measure.mean_power(wave["time"], wave["current"], corner.vdd, last, end)

    write_table(corner.folder / "loop_errors.csv", ["cycle", "phase_error_ps"], enumerate(errors * 1e12))
    return {
        "band": band,
        "vlock_v": vlock,
        "cycles": CYCLES,
        "settle_cycles": settling_cycle(errors * 1e12, SETTLED_PS),
        "first_error_ps": errors[0] * 1e12,
        "phase_error_ps": measure.largest_phase_error(tail) * 1e12,
        "freq_error_ppm": measure.frequency_error_ppm(frequency, target),
        "power_mw": power * 1e3,
        "errors_ps": errors * 1e12,
    }
