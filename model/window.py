from model import measure
from model.crossings import Verdict
from model.spice import printed, prepare, run

# Each threshold within 10 mV of its tap, hysteresis on both comparators, under 20 uA
# enabled, and both outputs low inside the window and while disabled.
TAP_MV = 10
LEAST_HYSTERESIS_MV = 0.5
SUPPLY_UA = 20
LOW_OUTPUT_SHARE = 0.1
THRESHOLDS = ("high_enter", "high_leave", "low_enter", "low_leave")


def window_figures(log):
    figures = {f"{name}_mv": printed(log, f"{name}_mv") for name in THRESHOLDS}
    figures.update({f"{name}_ns": printed(log, f"{name}_ns") for name in THRESHOLDS})
    figures["hysteresis_high_mv"] = figures["high_enter_mv"] - figures["high_leave_mv"]
    figures["hysteresis_low_mv"] = figures["low_leave_mv"] - figures["low_enter_mv"]
    for name in ("supply_ua", "off_supply_ua", "inside_output_v", "off_output_v"):
        figures[name] = printed(log, name)
    _, figures["tap_error_mv"] = measure.worst({name: abs(figures[f"{name}_mv"]) for name in THRESHOLDS})
    _, figures["response_ns"] = measure.worst({name: figures[f"{name}_ns"] for name in THRESHOLDS})
    return figures


def judge_window(figures, vdd):
    failures = [f"{name} {figures[f'{name}_mv']:+.1f} mV from its tap" for name in THRESHOLDS
                if abs(figures[f"{name}_mv"]) > TAP_MV]
    failures += [f"{name} {figures[name]:.1f} mV" for name in ("hysteresis_high_mv", "hysteresis_low_mv")
                 if figures[name] < LEAST_HYSTERESIS_MV]
    failures += [f"{name} {figures[name] * 1e3:.0f} mV" for name in ("inside_output_v", "off_output_v")
                 if figures[name] > LOW_OUTPUT_SHARE * vdd]
    if not 0 < figures["response_ns"] < float("inf"):
        failures.append(f"response {figures['response_ns']:.2f} ns")
    if figures["supply_ua"] > SUPPLY_UA:
        failures.append(f"{figures['supply_ua']:.1f} uA")
    return Verdict(failures, f"thresholds within {figures['tap_error_mv']:.1f} mV of the taps, "
                             f"hysteresis {figures['hysteresis_high_mv']:.1f} and {figures['hysteresis_low_mv']:.1f} mV, "
                             f"{figures['response_ns']:.2f} ns at 50 mV, {figures['supply_ua']:.1f} uA")


def check_window(corner):
    figures = window_figures(run(prepare(corner, "window"), "bench/window.sp", {}))
    return figures, judge_window(figures, corner.vdd)
