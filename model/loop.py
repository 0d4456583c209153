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


def reference_delay(wave, probe, lead=LEAD_S):
    """Source delay that puts the first reference edge at the detector lead ahead of
    the first divider edge after the reset, less the fixture's own delay."""
    first = wave["div"][wave["div"] > RELEASE_S]
    arrival = wave["ref"][wave["ref"] > probe]
    if first.size == 0 or first[0] >= probe:
        raise SimulationError("no divider edge came between the reset and the probe edge")
    if arrival.size == 0:
        raise SimulationError("the probe reference edge did not reach the detector")
    return first[0] - lead - (arrival[0] - probe)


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


PROBE_EDGE_S = RELEASE_S + PROBE_S


def first_edge_run(corner, band, vlock, fine):
    """The first divider edge comes from the reset release and the ring's phase alone, so
    a run whose only reference edge comes later times it exactly. That late edge also
    gives the delay of the reference fixture."""
    folder = tolerance(prepare(corner, "loop_first_edge"), fine)
    run(folder, "bench/loop.sp", loop_settings(corner, band, vlock, PROBE_EDGE_S, PROBE_EDGE_S + 1e-9))
    return waveforms(folder, corner.vdd)


def run_loop(corner, fine=False):
    target = RATIO * REFERENCE_HZ
    band, vlock, _ = lock_point(corner, target)

    tref = reference_delay(first_edge_run(corner, band, vlock, fine), PROBE_EDGE_S)

    # CLOSED-LOOP RUN
    folder = tolerance(prepare(corner, "loop_closed"), fine)
    stop = tref + CYCLES / REFERENCE_HZ + 0.5e-9
    run(folder, "bench/loop.sp", loop_settings(corner, band, vlock, tref, stop))
    result = closed_figures(corner, waveforms(folder, corner.vdd), tref)
    return {"band": band, "vlock_v": vlock, **result}


def closed_figures(corner, wave, tref):
    target = RATIO * REFERENCE_HZ
    period = 1 / REFERENCE_HZ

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
        "cycles": CYCLES,
        "settle_cycles": settling_cycle(errors * 1e12, SETTLED_PS),
        "first_error_ps": errors[0] * 1e12,
        "phase_error_ps": measure.largest_phase_error(tail) * 1e12,
        "freq_error_ppm": measure.frequency_error_ppm(frequency, target),
        "power_mw": power * 1e3,
        "errors_ps": errors * 1e12,
    }


# TWO-RUN SUBSTITUTE

# The whole transistor loop at ff needs the fine charge tolerance and takes about 45
# CPU-minutes, over the 30 a corner beyond which two shorter runs take its place.
TWO_RUN_CORNERS = ("ff",)
CHECK_CYCLES = 10
CHECK_LEAD_S = 20e-12


def divider_delay(wave):
    """First divider edge after the reset against the ring edge that launched it."""
    first = wave["div"][wave["div"] > RELEASE_S]
    if first.size == 0:
        raise SimulationError("no divider edge after the reset")
    launch = wave["clk0"][wave["clk0"] < first[0]]
    if launch.size == 0:
        raise SimulationError("no ring edge before the first divider edge")
    return first[0], first[0] - launch[-1]


def divider_counts(divider_edges, ring_edges):
    """Ring edges in each divider period, counted from each divider edge up to the next."""
    divider = np.sort(np.asarray(divider_edges, dtype=float))
    ring = np.sort(np.asarray(ring_edges, dtype=float))
    if divider.size < 2:
        raise SimulationError(f"{divider.size} divider edge(s), need 2 for a count")
    if ring.size == 0 or ring[0] > divider[0] or ring[-1] < divider[-1]:
        raise SimulationError("the ring edges do not cover the divider periods")
    positions = np.searchsorted(ring, divider)
    return np.diff(positions)


def correction_sign(errors):
    """+1 where the phase error moved toward zero over the run, -1 where it grew."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4 or errors[0] == 0:
        raise SimulationError("need a nonzero first phase error and at least four cycles")
    moved = errors[0] - np.mean(errors[-3:])
    return 1 if moved * np.sign(errors[0]) > 0 else -1


def ring_curve(folder, curve):
    taps = sorted(curve)
    points = ", ".join(f"{tap:.5f}, {curve[tap]:.6e}" for tap in taps)
    (folder / "ring_curve.spice").write_text(f"Bphase 0 phase I = 1p*pwl(v(vtune), {points})\n")


def settling_settings(corner, band, vlock, tref, curve, first, delay):
    """Start the behavioural ring so that its first divider edge falls where the
    transistor divider's did."""
    taps = sorted(curve)
    frequency = float(np.interp(vlock, taps, [curve[tap] for tap in taps]))
    delay_cycles = delay * frequency
    turns = np.ceil(frequency * first / RATIO)
    settings = loop_settings(corner, band, vlock, tref, tref + CYCLES / REFERENCE_HZ + 0.5e-9)
    settings.update({"ratio": RATIO, "delaycycles": f"{delay_cycles:.6f}",
                     "phase0": f"{RATIO * turns + delay_cycles - frequency * first:.6f}",
                     "tgate": f"{first - RATIO / frequency / 4:.6e}"})
    return settings


def transistor_check(corner, wave, tref):
    period = 1 / REFERENCE_HZ
    reference = measure.window(wave["ref"], tref - period / 4, tref + (CHECK_CYCLES - 0.5) * period)
    if len(reference) != CHECK_CYCLES:
        raise SimulationError(f"{len(reference)} reference edges reached the detector, expected {CHECK_CYCLES}")
    errors = measure.phase_errors(reference, wave["div"], reference[0], reference[-1])
    divider = measure.window(wave["div"], reference[0] - period / 2, reference[-1] + period / 2)
    counts = divider_counts(divider, wave["clk0"])
    sign = correction_sign(errors)
    power = measure.mean_power(wave["time"], wave["current"], corner.vdd, reference[0], reference[-1])
    return {
        "transistor_cycles": CHECK_CYCLES,
        "divider_periods": len(counts),
        "count_ok": int(np.all(counts == RATIO)),
        "check_first_error_ps": errors[0] * 1e12,
        "check_last_error_ps": errors[-1] * 1e12,
        "correction_sign": sign,
        "correction_sign_ok": int(sign == 1),
        "power_mw": power * 1e3,
    }


def run_two(corner):
    target = RATIO * REFERENCE_HZ
    band, vlock, curve = lock_point(corner, target)

    # FIRST DIVIDER EDGE
    wave = first_edge_run(corner, band, vlock, True)
    first, delay = divider_delay(wave)

    # SETTLING RUN
    # The transistor detector stops this run at the default charge tolerance too.
    folder = tolerance(prepare(corner, "loop_settling"), True)
    ring_curve(folder, curve)
    tref = reference_delay(wave, PROBE_EDGE_S)
    run(folder, "bench/loop_settling.sp", settling_settings(corner, band, vlock, tref, curve, first, delay))
    settled = closed_figures(corner, waveforms(folder, corner.vdd), tref)

    # TRANSISTOR CHECK
    folder = tolerance(prepare(corner, "loop_check"), True)
    tref = reference_delay(wave, PROBE_EDGE_S, CHECK_LEAD_S)
    stop = tref + CHECK_CYCLES / REFERENCE_HZ + 0.5e-9
    run(folder, "bench/loop.sp", loop_settings(corner, band, vlock, tref, stop))
    check = transistor_check(corner, waveforms(folder, corner.vdd), tref)

    settled.pop("power_mw")
    return {"band": band, "vlock_v": vlock, "divider_delay_ps": delay * 1e12, **settled, **check}
