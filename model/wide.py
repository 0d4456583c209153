from model import measure
from model.crossings import Verdict
from model.spice import SimulationError, printed, prepare, run

# The detector pulse that first sets the flag must lie within 0.15 to 0.25 ns on both
# sides, a steady 50 ps lag or lead must never set it, and once set at a given offset it
# must set at every longer one. Read 0.15 ns after ref rises, the flag must be clear on
# the lag side, where up has only just started, and set again on the lead side, where dn
# started before the clear and is still on.
PULSE_PS = (150, 250)
STEADY_OFFSET_PS = 50
SWEEP_STEP_PS = 15  # offset added each cycle
SIDES = ("lag", "lead")


def wide_figures(log):
    figures = {}
    for side in SIDES:
        if f"no cycle set the flag on the {side} side" in log:
            raise SimulationError(f"no offset up to the end of the sweep set the flag on the {side} side")
        for name in ("threshold_{}_ps", "threshold_{}_pulse_ps", "missed_{}_cycles", "set_after_clear_{}_cycles"):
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
    if figures["set_after_clear_lag_cycles"] != 0:
        failures.append("the clear did not clear the flag on the lag side")
    lead_cycles = figures["cycles"] - (figures["threshold_lead_ps"] - STEADY_OFFSET_PS) / SWEEP_STEP_PS
    if figures["set_after_clear_lead_cycles"] != lead_cycles:
        failures.append(f"a dn pulse running through the clear set the flag again in "
                        f"{figures['set_after_clear_lead_cycles']:.0f} of {lead_cycles:.0f} cycles")
    return Verdict(failures, f"sets at {figures['threshold_lag_ps']:.0f} ps lag and {figures['threshold_lead_ps']:.0f} ps "
                             f"lead, pulses of {figures['threshold_pulse_min_ps']:.0f} to "
                             f"{figures['threshold_pulse_max_ps']:.0f} ps")


def check_wide(corner):
    figures = wide_figures(run(prepare(corner, "pfd_wide"), "bench/pfd_wide.sp", {}))
    return figures, judge_wide(figures)
