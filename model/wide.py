import json
from pathlib import Path

from model import measure
from model.crossings import Verdict
from model.spice import ROOT, SimulationError, head_commit, printed, prepare, run

# The detector pulse that first sets the flag must lie within 0.15 to 0.25 ns on both
# sides, a steady 50 ps lag or lead must never set it, and once set at a given offset it
# must set at every longer one. After each clear every flag must read low.
PULSE_PS = (150, 250)
STEADY_OFFSET_PS = 50
SIDES = ("lag", "lead")

# The sampling deck's cases: the reference leads (up) or the divider leads (dn) by these.
SAMPLE_LEADS_NS = (0.3, 1.0)
SAMPLE_CASES = tuple(f"{side}_{lead:g}ns".replace(".", "p") for side in ("up", "dn") for lead in SAMPLE_LEADS_NS)
SAMPLE_CONTROL = "steady_50ps"  # a 50 ps divider lead, which the flop must read clear

THRESHOLDS = ROOT / "model" / "wide_thresholds.json"
CORNERS = ("tt", "ss", "ff")


# FLAG BENCH

def wide_figures(log):
    figures = {}
    for side in SIDES:
        if f"no cycle set the flag on the {side} side" in log:
            raise SimulationError(f"no offset up to the end of the sweep set the flag on the {side} side")
        for name in ("threshold_{}_ps", "threshold_{}_pulse_ps", "missed_{}_cycles", "held_after_clear_{}_reads"):
            figures[name.format(side)] = printed(log, name.format(side))
    figures["steady_50ps_sets"] = printed(log, "steady_50ps_sets")
    figures["cycles"] = printed(log, "cycles")
    pulses = {side: figures[f"threshold_{side}_pulse_ps"] for side in SIDES}
    _, figures["threshold_pulse_max_ps"] = measure.worst(pulses)
    _, least = measure.worst({side: -pulse for side, pulse in pulses.items()})
    figures["threshold_pulse_min_ps"] = -least
    return figures


def judge_wide(figures):
    low, high = PULSE_PS
    failures = [f"{side} threshold pulse {figures[f'threshold_{side}_pulse_ps']:.0f} ps" for side in SIDES
                if not low <= figures[f"threshold_{side}_pulse_ps"] <= high]
    failures += [f"{side} threshold at {figures[f'threshold_{side}_ps']:.0f} ps offset" for side in SIDES
                 if figures[f"threshold_{side}_ps"] <= STEADY_OFFSET_PS]
    if figures["steady_50ps_sets"] != 0:
        failures.append(f"a steady 50 ps offset set the flag {figures['steady_50ps_sets']:.0f} times")
    failures += [f"{figures[f'missed_{side}_cycles']:.0f} cycles past the {side} threshold left it clear"
                 for side in SIDES if figures[f"missed_{side}_cycles"] != 0]
    failures += [f"a flag on the {side} side was still set after the clear in "
                 f"{figures[f'held_after_clear_{side}_reads']:.0f} reads"
                 for side in SIDES if figures[f"held_after_clear_{side}_reads"] != 0]
    return Verdict(failures, f"sets at {figures['threshold_lag_ps']:.0f} ps lag and {figures['threshold_lead_ps']:.0f} ps "
                             f"lead, pulses of {figures['threshold_pulse_min_ps']:.0f} to "
                             f"{figures['threshold_pulse_max_ps']:.0f} ps")


def check_wide(corner):
    figures = wide_figures(run(prepare(corner, "pfd_wide"), "bench/pfd_wide.sp", {}))
    return figures, judge_wide(figures)


# SAMPLING DECK

def sample_figures(log):
    figures = {}
    for case in SAMPLE_CASES + (SAMPLE_CONTROL,):
        figures[f"{case}_set_reads"] = printed(log, f"{case}_set_reads")
    figures["reads"] = printed(log, "reads")
    figures["flag_low_ps"] = printed(log, "flag_low_ps")
    return figures


def judge_sample(figures):
    reads = figures["reads"]
    failures = []
    if reads < 1:
        failures.append("no sampling edge was read")
    failures += [f"the flip-flop read the {case} flag set in {figures[f'{case}_set_reads']:.0f} of {reads:.0f} edges"
                 for case in SAMPLE_CASES if figures[f"{case}_set_reads"] != reads]
    if figures[f"{SAMPLE_CONTROL}_set_reads"] != 0:
        failures.append(f"a steady 50 ps lead was read set in {figures[f'{SAMPLE_CONTROL}_set_reads']:.0f} edges")
    if figures["flag_low_ps"] <= 0:
        failures.append(f"the clear took the flag low {figures['flag_low_ps']:.0f} ps after the sampling edge, "
                        "inside the flip-flop's hold")
    return Verdict(failures, f"{reads:.0f} edges read; flag low {figures['flag_low_ps']:.0f} ps after refclk falls")


def check_sample(corner):
    figures = sample_figures(run(prepare(corner, "pfd_wide_sample"), "bench/pfd_wide_sample.sp", {}))
    return figures, judge_sample(figures)


# THRESHOLDS FILE
# The flag bench takes about 8 CPU-minutes, too long to run inside the model bench at
# every corner, so its measured thresholds are written to a file the model reads. A
# threshold outside PULSE_PS is still the corner's own and is written with its verdict;
# a read that is not a pulse at all is refused.
PULSE_READ_LIMIT_PS = 1000  # the sweep's longest pulse is under 0.5 ns

def bench_log(folder, corner):
    return Path(folder) / "spec" / "loop" / corner / "pfd_wide" / "run.log"


def threshold_s(figures):
    """The shorter of the two sides' threshold pulses, since either pump side sets the flag."""
    return float(f"{figures['threshold_pulse_min_ps'] * 1e-12:.5e}")


def write_thresholds(folders, path=THRESHOLDS):
    """The thresholds file from the flag bench's runs, one folder a corner (make pfd-wide)."""
    corners = {}
    for corner, folder in folders.items():
        log = bench_log(folder, corner)
        if not log.is_file():
            raise SimulationError(f"{log}: no flag bench run at {corner}")
        figures = wide_figures(log.read_text())
        if not 0 < figures["threshold_pulse_min_ps"] <= figures["threshold_pulse_max_ps"] < PULSE_READ_LIMIT_PS:
            raise SimulationError(f"the flag bench at {corner} read threshold pulses of "
                                  f"{figures['threshold_pulse_min_ps']:.0f} to {figures['threshold_pulse_max_ps']:.0f} ps")
        corners[corner] = {"wide_threshold_s": threshold_s(figures),
                           "threshold_lag_pulse_ps": round(figures["threshold_lag_pulse_ps"], 2),
                           "threshold_lead_pulse_ps": round(figures["threshold_lead_pulse_ps"], 2),
                           "verdict": judge_wide(figures).row(),
                           "run": str(Path(folder).relative_to(ROOT)) if Path(folder).is_relative_to(ROOT) else str(folder)}
    document = {"source": f"make pfd-wide at {', '.join(corners)} on commit {head_commit()}, "
                          "written by make wide-thresholds",
                "corners": corners}
    Path(path).write_text(json.dumps(document, indent=2) + "\n")
    return document


def corner_threshold(corner_name, path=THRESHOLDS):
    try:
        corners = json.loads(Path(path).read_text())["corners"]
    except (OSError, ValueError, KeyError) as failure:
        raise SimulationError(f"{path}: no wide thresholds ({failure})") from None
    if corner_name not in corners:
        raise SimulationError(f"{path}: the flag bench has not been run at {corner_name}")
    return corners[corner_name]["wide_threshold_s"]
