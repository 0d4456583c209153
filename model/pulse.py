import json
import re
from pathlib import Path

import numpy as np

from model import loopeq, measure
from model.spice import ROOT, SimulationError, head_commit, prepare, run

PERIOD_S = 4e-9
FIRST_EDGE_S = 4e-9
# Two cycles a lead, read on the second, so that each pulse follows one of its own width as
# in the loop. Leads and lags alternate to keep the filter near the lock voltage: in one
# sweep of every lead and then every lag it rose 27 mV above it at ss.
LEADS_PS = (0, 200, -200, 100, -100, 50, -50, 20, -20, 0)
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


# The loop at lock sees small phase errors, where the charge against the lead is steeper
# than over 200 ps (about 1.0 against 0.92 of Icp at tt and ss), so the delivered share
# is the slope over the leads and lags up to 50 ps.
SMALL_LEAD_S = 55e-12
DEAD_SHARE = 0.1


def delivered_gain(table, icp, within=SMALL_LEAD_S):
    """Charge per second of phase error over Icp: the least-squares slope of the charge
    against the lead over the leads and lags within reach of zero, the zero-lead cycle
    included. A lead sinks the pump's current from vctrl, so the slope is negated."""
    leads = np.asarray(table.leads, dtype=float)
    charges = np.asarray(table.charges, dtype=float)
    near = np.abs(leads) <= within
    leads, charges = leads[near], charges[near]
    if leads.size < 3 or not (leads.min() < 0 < leads.max()):
        raise SimulationError("the delivered gain needs leads and lags either side of zero")
    if not (np.isfinite(icp) and icp > 0):
        raise SimulationError(f"the pump current {icp} is not positive")
    slope = np.polyfit(leads, charges, 1)[0]
    gain = -slope / icp
    if not np.isfinite(gain) or gain < DEAD_SHARE:
        raise SimulationError(f"the pump delivers {gain:.3f} of Icp, which is no working pump")
    return float(gain)


def gain_spread(gains):
    """The middle of the pulse gains and the largest departure from it, in percent."""
    values = np.asarray(list(gains.values()), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SimulationError("the spread needs two finite pulse gains")
    middle = (values.max() + values.min()) / 2
    return float(middle), float((values.max() - values.min()) / 2 / middle * 100)


# DELIVERY FILE
# The plant files of the logic bench take each corner's delivered share from the last
# make pump-pulse there, as the model bench's own plant file takes it from its pulse runs.
DELIVERY = ROOT / "model" / "pump_delivery.json"
CORNERS = ("tt", "ss", "ff")
DELIVERY_KEYS = ("vlock_v", "icp_code", "icp_ua", "pulse_gain_middle", "pulse_gain_spread_pct",
                 "pulse_delivered_gain")


def pulse_log(folder, corner):
    return Path(folder) / "spec" / "loop" / corner / "command.log"


def read_pulse_log(text):
    values = {}
    for key in DELIVERY_KEYS:
        match = re.search(rf"^{key} = ([-+0-9.eE]+)$", text, re.MULTILINE)
        if not match:
            raise SimulationError(f"the pump-pulse log has no {key}")
        values[key] = float(match.group(1))
    if not 0 < values["pulse_delivered_gain"] < 2:
        raise SimulationError(f"a delivered share of {values['pulse_delivered_gain']} is not a pump's")
    return values


def write_delivery(folders, path=DELIVERY):
    """The delivery file from the pump-pulse runs, one folder a corner."""
    corners = {}
    for corner, folder in folders.items():
        log = pulse_log(folder, corner)
        if not log.is_file():
            raise SimulationError(f"{log}: no pump-pulse run at {corner}")
        corners[corner] = read_pulse_log(log.read_text())
    document = {"source": f"make pump-pulse at {', '.join(corners)} on commit {head_commit()}, "
                          "written by make pump-delivery",
                "corners": corners}
    Path(path).write_text(json.dumps(document, indent=2) + "\n")
    return document


def corner_delivery(corner_name, path=DELIVERY):
    try:
        corners = json.loads(Path(path).read_text())["corners"]
        return float(corners[corner_name]["pulse_delivered_gain"])
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise SimulationError(f"{path}: no delivered share at {corner_name} ({failure})") from None
