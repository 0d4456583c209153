from itertools import product
from math import isqrt, sqrt

# COUNT WINDOWS
SETTLE_CYCLES = 8  # reference cycles from a tap change to the count
SEARCH_CYCLES = 16  # successive-approximation and bracket counts
SLOPE_CYCLES = 256  # the chosen band's two slope counts
FAR_SCALE = SLOPE_CYCLES // SEARCH_CYCLES  # the far end tap's bracket count, scaled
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
# The slope is the quadratic's at the lock point, so the value is not the nominal 12.5 MHz one
# but the one that puts the measured lowest and highest bandwidths over tt, ss and ff equally
# far from 8 and 16 MHz, in ratio, with the loops on the pump's delivered charge.
TRIM_GAIN = 1090

# CODE HEADROOM
HEADROOM = 0.10  # share of Icp to each stop
STEP_LIMIT = 0.03  # one code's share of Icp


def target_count(ratio, cycles=SLOPE_CYCLES):
    """Divide-by-two edges in a count window at lock."""
    return cycles * HALF_EDGES_PER_DIV[ratio]


def near_tap(count_centre, ratio):
    """The end tap of the half window that holds the target, picked on the long centre count.
    The low tap is the fast end."""
    return "low" if target_count(ratio) >= count_centre else "high"


def logic_counts(long_counts, short_counts, ratio):
    """The three counts that the trim sees: the centre and the near end tap from SLOPE_CYCLES
    counts, the far end tap from its SEARCH_CYCLES bracket count scaled up."""
    low, centre, high = long_counts
    if near_tap(centre, ratio) == "low":
        return low, centre, short_counts[2] * FAR_SCALE
    return short_counts[0] * FAR_SCALE, centre, high


def falls(count_low_tap, count_centre, count_high_tap):
    return count_low_tap > count_centre > count_high_tap


def discriminant(count_low_tap, count_centre, count_high_tap, ratio):
    """Four times the discriminant of the quadratic through the counts at taps -1, 0 and +1
    (in half windows) set equal to the target count. Its square root is twice the quadratic's
    slope where it meets the target, so the lock point itself is never solved for."""
    bend = count_low_tap + count_high_tap - 2 * count_centre
    return (count_low_tap - count_high_tap) ** 2 - 8 * bend * (count_centre - target_count(ratio))


def lock_slope(count_low_tap, count_centre, count_high_tap, ratio):
    """Twice the counts over a half window at the lock point of the quadratic; the logic's
    integer square root. Zero where the quadratic never falls to the target."""
    if not falls(count_low_tap, count_centre, count_high_tap):
        raise ValueError("tap counts must fall from the low tap to the high tap")
    return isqrt(max(discriminant(count_low_tap, count_centre, count_high_tap, ratio), 0))


def quadratic_slope(count_low_tap, count_centre, count_high_tap, ratio):
    """Counts over a half window at the quadratic's lock point, unrounded, from counts that
    need not be whole."""
    return sqrt(max(discriminant(count_low_tap, count_centre, count_high_tap, ratio), 0)) / 2


def icp_code(ratio, slope):
    """Code that holds Icp R1 |Kvco| / N at its nominal, from twice the counts over a half
    window; the logic's integer arithmetic. No slope takes the top code."""
    if slope < 0:
        raise ValueError("slope must not be negative")
    if slope == 0:
        return ICP_CODES - 1
    code = (4 * TRIM_GAIN * ratio + slope) // (2 * slope) - ICP_FIXED_CODES
    return max(0, min(ICP_CODES - 1, code))


def trim_code(long_counts, short_counts, ratio):
    return icp_code(ratio, lock_slope(*logic_counts(long_counts, short_counts, ratio), ratio))


def edge_codes(ratio, long_counts, short_counts):
    """Every code that the counts give when each count reads up to COUNT_EDGE edges either
    way of the edges that the frequency gives, the half window's choice included."""
    codes = set()
    offsets = range(-COUNT_EDGE, COUNT_EDGE + 1)
    for long_shifts in product(offsets, repeat=3):
        for short_shifts in product(offsets, repeat=3):
            long_shifted = [count + shift for count, shift in zip(long_counts, long_shifts)]
            short_shifted = [count + shift for count, shift in zip(short_counts, short_shifts)]
            try:
                codes.add(trim_code(long_shifted, short_shifted, ratio))
            except ValueError:
                continue
    if not codes:
        raise ValueError(f"counts {long_counts} and {short_counts} give no code")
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
