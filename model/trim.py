from itertools import product

# COUNT WINDOWS
SETTLE_CYCLES = 8  # reference cycles from a tap change to the count
SEARCH_CYCLES = 16  # successive-approximation and bracket counts
SLOPE_CYCLES = 256  # the chosen band's two slope counts
HALF_EDGES_PER_DIV = {16: 8, 18: 9, 20: 10}  # divide-by-two edges per divider edge

# A count starts and stops on reference edges that fall anywhere in a divide-by-two
# period, so it reads up to one edge either way of the edges that the frequency gives.
COUNT_EDGE = 1

# PUMP CODE
# Icp = (ICP_FIXED_CODES + code) * unit, the unit being a fraction of vdd across a
# resistor of the filter's kind, so the trim sets Icp * R1 / vdd.
ICP_FIXED_CODES = 24
ICP_CODES = 256

# The gain, in codes times divide-by-two edges of a SLOPE_CYCLES count, sets
# fc = Icp R1 |Kvco| / (2 pi N) with |Kvco| = slope / (half window * SLOPE_CYCLES * Tref / 2),
# a 0.15 V half window, R1 = 7 kohm and a 0.833 uA unit at 0.70 V (20 uA over 24 unit fins).
# The local gain at a lock point departs from that average by up to 40%, so the value is not
# the nominal 12.5 MHz one but the one that puts the measured lowest and highest bandwidths
# over tt, ss and ff equally far from 8 and 16 MHz, in ratio, with the loops on the pump's
# delivered charge. It is 1.5 times the 690 set with a 1.25 uA unit, which keeps every
# point's Icp where that unit put it.
TRIM_GAIN = 1035

# CODE HEADROOM
HEADROOM = 0.10  # share of Icp to each stop
STEP_LIMIT = 0.03  # one code's share of Icp


def target_count(ratio, cycles=SLOPE_CYCLES):
    """Divide-by-two edges in a count window at lock."""
    return cycles * HALF_EDGES_PER_DIV[ratio]


def half_window_slope(count_low_tap, count_centre, count_high_tap, ratio):
    """Counts over the half window that holds the target, from slope counts. The low tap
    is the fast end."""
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


def edge_codes(ratio, counts):
    """Every code that the slope counts give when each tap reads up to COUNT_EDGE edges
    either way, the half window's choice included."""
    codes = set()
    offsets = range(-COUNT_EDGE, COUNT_EDGE + 1)
    for shifts in product(offsets, repeat=len(counts)):
        shifted = [count + shift for count, shift in zip(counts, shifts)]
        try:
            codes.add(icp_code(ratio, half_window_slope(*shifted, ratio)))
        except ValueError:
            continue
    if not codes:
        raise ValueError(f"counts {counts} give no code")
    return sorted(codes)


def code_headroom(code, fixed=ICP_FIXED_CODES, codes=ICP_CODES):
    """Share of the code's Icp that the code can move down to code 0 and up to the top code."""
    if not 0 <= code < codes:
        raise ValueError(f"code {code} outside 0 to {codes - 1}")
    units = fixed + code
    return code / units, (codes - 1 - code) / units


def lowest_code_step(code, fixed=ICP_FIXED_CODES):
    """One code's step as a share of the code's Icp."""
    return 1 / (fixed + code)


def headroom_ok(code, fixed=ICP_FIXED_CODES, codes=ICP_CODES):
    """At least HEADROOM of Icp to each stop, and one code's step under STEP_LIMIT. The step
    falls as the code rises, so the lowest trimmed code is the one that can miss it."""
    bottom, top = code_headroom(code, fixed, codes)
    return bottom >= HEADROOM and top >= HEADROOM and lowest_code_step(code, fixed) < STEP_LIMIT
