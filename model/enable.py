from pathlib import Path

import numpy as np

from model import trim
from model.crossings import Verdict, judge_preset
from model.spice import SimulationError, prepare, printed, run_many

# SEQUENCE
# The sequencer closes the loop after its 64-cycle bias wait, the band search and the trim,
# so a close at the end of the bias wait is earlier than any real one. The trim's last
# quotient bit lands 33 reference cycles before the close, the sequencer's 32-cycle close
# wait and one cycle of its state change. The references start on, for an operating point,
# and are off for OFF_S before they come up.
REFERENCE_S = 4e-9
BIAS_CYCLES = 64
CLOSE_CYCLES = 32
OFF_S = 100e-9
CLOSE_S = OFF_S + BIAS_CYCLES * REFERENCE_S
CODE_LEAD_S = (CLOSE_CYCLES + 1) * REFERENCE_S
SETTLE_S = 400e-9
STOP_S = CLOSE_S + SETTLE_S
SMOOTH_S = 2e-9  # the current is compared in 2 ns means, past the trap rule's step-to-step ripple

# The references' own settling, the latest that the close arrangement stays 1% or more off
# the settled pump over codes 64 and 255 and both sides (make pump-enable at tt, ss and ff
# on commit 2bba1b9). The plant files take it from the bias enable.
PUMP_SETTLE_S = {"tt": 82e-9, "ss": 118e-9, "ff": 54e-9}


def pump_settle(process):
    if process not in PUMP_SETTLE_S:
        raise SimulationError(f"no measured pump settling at {process}")
    return PUMP_SETTLE_S[process]


# The first pulse after the close is read over one reference cycle from 2 ns on.
READ_S = (2e-9, 2e-9 + REFERENCE_S)
LIMIT_PCT = 1.0
CODES = (64, trim.ICP_CODES - 1)
WORKERS = 1  # signoff hands each bench command one core

# The references come up with the bias ("bias"), or with the steering at the close as the
# pump had them ("close"). In "settled" every enable is on throughout and up or down itself
# steps at the close, its code set from the start, so it gives the same edge from a settled
# pump. Each is (reference_off, reference_on, close, drive_on, code_set).
ARRANGEMENTS = {"bias": (0.2e-9, OFF_S, CLOSE_S, 0.5e-9, CLOSE_S - CODE_LEAD_S),
                "close": (0.2e-9, CLOSE_S, CLOSE_S, 0.5e-9, CLOSE_S - CODE_LEAD_S),
                "settled": (STOP_S + 1e-9, STOP_S + 2e-9, 1e-9, CLOSE_S, 0.5e-9)}


def enable_job(corner, code, side, arrangement):
    folder = prepare(corner, f"pump_enable_{arrangement}_code{code}_{side}")
    reference_off, reference_on, close, drive_on, code_set = ARRANGEMENTS[arrangement]
    settings = {"code": code, "up_on": int(side == "up"), "dn_on": int(side == "dn"),
                "reference_off": reference_off, "reference_on": reference_on, "close": close,
                "drive_on": drive_on, "code_set": code_set, "stop": STOP_S}
    return folder, "bench/pump_enable.sp", settings


def read_enable(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["time", "current", "held", "dump"]:
        raise SimulationError(f"{path}: expected columns time, current, held and dump")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as failure:
        raise SimulationError(f"{path}: {failure}") from None
    if table.ndim != 2 or table.shape[0] < 100 or table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: garbled table")
    return table.T


def mean_over(time, value, start, stop):
    grid = np.linspace(start, stop, 41)
    return float(np.mean(np.interp(grid, time, value)))


def first_pulse(time, current, close=CLOSE_S):
    return mean_over(time, current, close + READ_S[0], close + READ_S[1])


def settling(time, current, reference, close=CLOSE_S, limit_pct=LIMIT_PCT):
    """The first pulse's error against the settled pump's in percent, and the time from the
    close after which the current stays within limit_pct of the settled pump's."""
    for run in (time, reference[0]):
        if run[-1] < close + SETTLE_S * 0.99:
            raise SimulationError(f"run ended at {run[-1] * 1e9:.1f} ns, before {(close + SETTLE_S) * 1e9:.1f} ns")
    settled = first_pulse(*reference, close)
    if abs(settled) < 1e-7:
        raise SimulationError(f"no current after the close in the settled pump ({settled * 1e6:.3f} uA)")
    starts = np.arange(close + READ_S[0], time[-1] - SMOOTH_S, SMOOTH_S)
    errors = np.array([mean_over(time, current, start, start + SMOOTH_S)
                       / mean_over(*reference, start, start + SMOOTH_S) - 1 for start in starts]) * 100
    outside = np.nonzero(np.abs(errors) > limit_pct)[0]
    within = (starts[outside[-1]] + SMOOTH_S - close) if outside.size else READ_S[0]
    return (first_pulse(time, current, close) / settled - 1) * 100, within, settled


def enable_figures(corner, codes=CODES):
    jobs = {(arrangement, code, side): enable_job(corner, code, side, arrangement)
            for arrangement in ARRANGEMENTS for code in codes for side in ("up", "dn")}
    run_many(list(jobs.values()), WORKERS)
    runs = {key: read_enable(folder / "pump_enable.txt") for key, (folder, _, _) in jobs.items()}
    figures = {}
    for (arrangement, code, side), (time, current, held, dump) in runs.items():
        if arrangement == "settled":
            continue
        reference_time, reference_current, _, _ = runs[("settled", code, side)]
        error, within, settled = settling(time, np.abs(current), (reference_time, np.abs(reference_current)))
        label = f"{arrangement}_code{code}_{side}"
        figures[f"{label}_settled_pump_ua"] = settled * 1e6
        figures[f"{label}_first_pulse_pct"] = error
        figures[f"{label}_within_ns"] = within * 1e9
        waiting = (time > CLOSE_S - 4e-9) & (time < CLOSE_S)
        figures[f"{label}_dump_offset_mv"] = float(np.max(np.abs(dump[waiting] - held[waiting]))) * 1e3
    return figures


def enable_verdict(figures):
    """Every first pulse of the references-with-bias arrangement within LIMIT_PCT of the
    settled pump's."""
    errors = {key: value for key, value in figures.items() if key.startswith("bias_") and key.endswith("_first_pulse_pct")}
    if not errors:
        raise SimulationError("no first-pulse figure of the references-with-bias arrangement")
    worst = max(errors, key=lambda key: abs(errors[key]))
    name = worst[:-len("_first_pulse_pct")]
    failures = [f"{name} first pulse {errors[worst]:+.2f}% off the settled pump's"] if abs(errors[worst]) > LIMIT_PCT else []
    return Verdict(failures, f"worst first pulse {errors[worst]:+.2f}% ({name})")


# PRESET WITH THE PUMP PARKED
# The preset bench with the bias and the parked pump on vctrl (parked = 1) beside the model's
# preset run without them, at the same corner. The parked run is judged as the preset is at
# the crossings: its taps, vctrl held within PRESET_HELD_MV of each tap and the far step
# settled within PRESET_SETTLE_NS.
PRESET_FIGURES = ("held_low_error_mv", "held_centre_error_mv", "held_high_error_mv",
                  "zero_low_error_mv", "zero_centre_error_mv", "zero_high_error_mv", "settle_ns")


def parked_jobs(corner):
    return {parked: (prepare(corner, f"preset_parked{parked}"), "bench/preset.sp", {"parked": parked})
            for parked in (0, 1)}


def parked_figures(logs):
    """The parked run's preset figures and their shift from the run without the pump, from
    the two runs' printouts keyed by parked = 0 and 1."""
    figures = {}
    for name in PRESET_FIGURES:
        alone, parked = (printed(logs[key], name) for key in (0, 1))
        figures[f"parked_{name}"] = parked
        figures[f"shift_{name}"] = parked - alone
    return figures


def parked_verdict(logs, vdd):
    verdict = judge_preset(logs[1], vdd)
    return Verdict(verdict.failures, f"with the pump parked: {verdict.summary}")


def preset_parked(corner):
    jobs = parked_jobs(corner)
    logs = dict(zip(jobs, run_many(list(jobs.values()), WORKERS)))
    return parked_figures(logs), parked_verdict(logs, corner.vdd)
