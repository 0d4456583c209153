import numpy as np

from model import loopeq, measure
from model.spice import SimulationError, prepare, run

PERIOD_S = 4e-9
FIRST_EDGE_S = 4e-9
# Two cycles a lead, read on the second, so that each pulse follows one of its own width as
# in the loop. Leads and lags alternate to keep the filter near the lock voltage: in one
# sweep of every lead and then every lag it rose 27 mV above it at ss.
# The charge came out near linear in the lead at tt, ss and ff over 20 to 200 ps (pulse
# gains of 0.72 to 0.75 at tt), so 50 and 150 ps were dropped to save a third of the run.
LEADS_PS = (0, 200, -200, 100, -100, 20, -20, 0)
REPEAT = 2
FIXTURE_S = 23e-12  # the reference fixture's delay at tt and ss, to aim the divider edges
LEAD_TOLERANCE_S = 15e-12
WINDOW_BEFORE_S = 1e-9


def edge_times(leads_s, first=FIRST_EDGE_S, period=PERIOD_S, repeat=REPEAT, fixture=FIXTURE_S):
    """Divider rises that trail each reference edge at the detector by the lead."""
    leads = np.repeat(np.asarray(leads_s, dtype=float), repeat)
    return first + fixture + np.arange(leads.size) * period + leads


def divider_source(path, rises, vdd, edge=20e-12, high=2e-9):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + high, vdd), (rise + high + edge, 0.0)]
    text = " ".join(f"{time:.6e} {value:.4f}" for time, value in points)
    path.write_text(f"Vdiv div 0 pwl({text})\n")


def cycle_charges(time, current, reference, before=WINDOW_BEFORE_S, period=PERIOD_S):
    """Charge into vctrl over each reference cycle, from before the edge to a period later."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for edge in reference:
        start, stop = edge - before, edge - before + period
        if start < time[0] or stop > time[-1]:
            raise SimulationError(f"the run does not cover the cycle at {edge * 1e9:.3f} ns")
        inside = (time > start) & (time < stop)
        span = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(span, time, current)
        charges.append(np.trapezoid(values, span))
    return np.array(charges)


def read_pulses(wave, vdd, leads_s, repeat=REPEAT, tolerance=LEAD_TOLERANCE_S):
    """The asked lead, the measured lead and the charge of the last cycle at each asked lead."""
    reference = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    divider = measure.crossings(wave["time"], wave["v(div)"], vdd / 2, "rise")
    cycles = len(leads_s) * repeat
    reference = reference[reference > FIRST_EDGE_S - PERIOD_S / 4]
    if reference.size < cycles or divider.size < cycles:
        raise SimulationError(f"{reference.size} reference and {divider.size} divider edges, expected {cycles}")
    reference, divider = reference[:cycles], divider[:cycles]
    measured = divider - reference
    asked = np.repeat(np.asarray(leads_s, dtype=float), repeat)
    miss = measured - asked
    if np.any(np.abs(miss - np.median(miss)) > tolerance):
        worst = np.max(np.abs(miss - np.median(miss)))
        raise SimulationError(f"a measured lead is {worst * 1e12:.1f} ps from the one asked")
    charges = cycle_charges(wave["time"], wave["i(vsense)"], reference)
    last = np.arange(repeat - 1, cycles, repeat)
    return asked[last], measured[last], charges[last]


def pulse_table(asked, leads, charges):
    """The charge table for the model on the measured leads, the cycles asked at zero
    averaged into one point."""
    asked = np.asarray(asked, dtype=float)
    leads = np.asarray(leads, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if not (np.all(np.isfinite(leads)) and np.all(np.isfinite(charges))):
        raise SimulationError("a measured lead or charge is not finite")
    zero = asked == 0
    if not np.any(zero) or np.sum(~zero) < 2:
        raise SimulationError("the run has no zero lead, or fewer than two leads either side")
    points = sorted(zip(leads[~zero], charges[~zero])) + [(float(np.mean(leads[zero])), float(np.mean(charges[zero])))]
    points.sort()
    table = np.array(points)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError("two measured leads coincide")
    return loopeq.PulseCharge(tuple(table[:, 0]), tuple(table[:, 1]))


def pulse_gains(table, icp):
    """Charge over Icp t at each lead, against the zero-lead cycle, whose lead and charge
    are taken out, and the charge at zero lead.

    A lead sinks the pump's current from vctrl, so an ideal pump reads 1 on both sides."""
    leads = np.asarray(table.leads)
    charges = np.asarray(table.charges)
    offset = table(0.0)
    middle = int(np.argmin(np.abs(leads)))
    gains = {}
    for index, (lead, charge) in enumerate(zip(leads, charges)):
        if index != middle:
            gains[lead] = -(charge - charges[middle]) / (icp * (lead - leads[middle]))
    if not all(np.isfinite(gain) for gain in gains.values()):
        raise SimulationError("a pulse gain is not finite")
    return offset, gains


def pulse_run(corner, vlock, code, maxstep, tolerance_line):
    folder = prepare(corner, f"pump_pulse_code{code}")
    (folder / "tolerance.spice").write_text(tolerance_line + "\n")
    leads = np.array(LEADS_PS) * 1e-12
    rises = edge_times(leads)
    divider_source(folder / "divider_edges.spice", rises, corner.vdd)
    stop = np.ceil((rises[-1] + PERIOD_S) * 1e10) / 1e10
    settings = {"vlock": f"{vlock:.5f}", "icp": code, "tref": f"{FIRST_EDGE_S:.4e}",
                "tstop": f"{stop:.4e}", "maxstep": f"{maxstep:.1e}"}
    run(folder, "bench/pump_pulse.sp", settings)
    wave = measure.read_wrdata(folder / "pulse.txt", ["v(ref)", "v(div)", "i(vsense)"])
    return pulse_table(*read_pulses(wave, corner.vdd, leads))
