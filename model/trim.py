# COUNT WINDOW
COUNT_CYCLES = 64  # reference cycles a count
SETTLE_CYCLES = 8  # reference cycles from a tap change to the count
HALF_EDGES_PER_DIV = {16: 8, 18: 9, 20: 10}  # divide-by-two edges per divider edge

# PUMP CODE
# Icp = (ICP_FIXED_CODES + code) * unit, the unit being a fraction of vdd across a
# resistor of the filter's kind, so the trim sets Icp * R1 / vdd.
ICP_FIXED_CODES = 24
ICP_CODES = 128

# The gain, in codes times divide-by-two edges, puts the crossover at 11.1 MHz on the
# half window's average slope: fc = Icp R1 |Kvco| / (2 pi N), with
# |Kvco| = slope / (half window * COUNT_CYCLES * Tref / 2), a 0.15 V half window,
# R1 = 7 kohm and a 1.25 uA unit at 0.70 V. The local gain at a lock point departs from
# that average by up to 40% at ff, and 153 puts the model bench's spread over every lock
# point at tt, ss and ff inside 8 to 16 MHz (design failures, "Bandwidth over 16 MHz at ff").
TRIM_GAIN = 153


def target_count(ratio):
    """Divide-by-two edges in one count window at lock."""
    return COUNT_CYCLES * HALF_EDGES_PER_DIV[ratio]


def half_window_slope(count_low_tap, count_centre, count_high_tap, ratio):
    """Counts over the half window that holds the target. The low tap is the fast end."""
    if not count_low_tap > count_centre > count_high_tap:
        raise ValueError("tap counts must fall from the low tap to the high tap")
    if target_count(ratio) >= count_centre:
        return count_low_tap - count_centre
    return count_centre - count_high_tap


def icp_code(ratio, slope):
    """Code that holds Icp R1 |Kvco| / N at its nominal; the logic's integer arithmetic."""
    if slope <= 0:
        raise ValueError("slope must be positive")
    code = (2 * TRIM_GAIN * ratio + slope) // (2 * slope) - ICP_FIXED_CODES
    return max(0, min(ICP_CODES - 1, code))
