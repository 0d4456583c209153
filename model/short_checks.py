import numpy as np

from model import fits, ring, trim
from model.crossings import Verdict, row_limit

# SPACING
# Band 8 at the low tap, the middle and the high tap: one stepped run of 10.6 ns.
SPACING_BAND = 8


def spacing_points(vdd):
    return [ring.TAP_MARGIN, vdd / 2, vdd - ring.TAP_MARGIN]


def spacing_verdict(spacings_deg, limit_deg):
    """The worst nominal spacing error of the points against the quadrature_nominal row."""
    spacings_deg = np.asarray(spacings_deg, dtype=float)
    if spacings_deg.size == 0 or not np.all(np.isfinite(spacings_deg)):
        raise ValueError("a spacing is missing or not finite")
    worst = float(np.max(spacings_deg))
    failures = [] if worst <= limit_deg else [f"spacing {worst:.2f} deg over {limit_deg:g} deg"]
    return {"spacing_nominal_deg": worst}, Verdict(failures, f"band {SPACING_BAND}, {spacings_deg.size} points")


def check_spacing(corner):
    points = spacing_points(corner.vdd)
    _, _, spacings = ring.tuning_runs(corner, [SPACING_BAND], points, "spacing")[SPACING_BAND]
    return spacing_verdict(spacings, row_limit("quadrature_nominal", "max"))


# PUMP UNIT
# Icp = (24 + code) units with the unit a fixed share of vdd across a resistor of the
# filter's kind, 20 uA over 24 units at 0.70 V against R1 = 7 kohm (the trim's gain in
# model/trim.py).
# The trim's gain is centred between the measured bandwidth extremes, and the pump's own
# crossing check allows 5%, so the unit times R1 over vdd must hold its design value
# within that 5%.
UNIT_DESIGN = 20e-6 / 24 * 7.0e3 / 0.70
UNIT_TOLERANCE = 0.05
UNIT_CODES = (0, 32, 255)


def unit_verdict(unit_a, r1_ohm, vdd):
    ratio = unit_a * r1_ohm / vdd
    error = ratio / UNIT_DESIGN - 1
    failures = [] if abs(error) <= UNIT_TOLERANCE else [
        f"unit x R1 / vdd {ratio:.5f} is {error * 100:+.1f}% off its design {UNIT_DESIGN:.5f}"]
    return ({"icp_unit_ua": unit_a * 1e6, "unit_r1_over_vdd": ratio, "unit_error_pct": error * 100},
            Verdict(failures, f"codes {', '.join(str(code) for code in UNIT_CODES)}, "
                              f"{trim.ICP_FIXED_CODES} fixed units, at mid-window"))


def check_pump_unit(corner):
    unit = fits.unit_current(fits.pump_curves(corner, UNIT_CODES), corner.vdd)
    return unit_verdict(unit, fits.corner_filter(corner).r1, corner.vdd)
