import math
import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from model import trim
from model.spice import ROOT

BANDS = 16
TOP = ROOT / "rtl" / "pll_ctrl.sv"
HALF_EDGES = trim.HALF_EDGES_PER_DIV
# The search and bracket counts. Before the slope counts had a length of their own, one
# length served every count.
SEARCH_CYCLES = trim.SEARCH_CYCLES
# The count reads the divider about three reference cycles late, so a count window starts
# that much before its settling time has run.
PIPELINE_CYCLES = 3
TAPS = ("low", "centre", "high")
# An allowance this small moves a read only when the ring's phase lands that close to an
# edge, less than once in a thousand starts, so it is taken as none.
NEGLIGIBLE_EDGES = 1e-3


def rtl_parameter(name, path=TOP):
    """A parameter's default in a module header, as the logic bench elaborates it."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    match = re.search(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not match:
        raise ValueError(f"{path}: no parameter {name}")
    return int(match.group(1))


# COUNTS

def target(ratio, cycles=SEARCH_CYCLES):
    return cycles * HALF_EDGES[ratio]


def ideal_count(data, band, tap, cycles=SEARCH_CYCLES):
    """Divide-by-two edges in a count window with the preset holding vctrl at a tap."""
    vtune = data["taps_v"][TAPS.index(tap)]
    frequency = float(np.interp(vtune, data["vtune_v"], data["f_hz"][band]))
    return cycles * frequency / 2 / data["fref_hz"]


def count_values(ideal, allowance=0.0):
    """Every count that a window can read. A whole number of edges is read exactly whatever
    the ring's phase, and anything else reads one of the two whole numbers around it."""
    allowance = 0.0 if allowance < NEGLIGIBLE_EDGES else allowance
    low, high = math.floor(ideal - allowance + 1e-9), math.ceil(ideal + allowance - 1e-9)
    return list(range(low, high + 1))


class Counts:
    """The counts that a window can read, with the slow start of the ring's bias and the
    preset's step from the previous tap allowed for. index is the count's place in the search."""

    def __init__(self, data, cycles=SEARCH_CYCLES, bias_cycles=None, settle_cycles=None):
        self.data = data
        self.cycles = cycles
        self.period = 1 / data["fref_hz"]
        self.bias_cycles = rtl_parameter("BIAS_CYCLES") if bias_cycles is None else bias_cycles
        self.settle_cycles = rtl_parameter("SETTLE_CYCLES") if settle_cycles is None else settle_cycles

    def allowance(self, band, tap, index, previous):
        data = self.data
        settle = data["bias_settle_s"] / math.log(100)
        begin = self.bias_cycles + index * (self.settle_cycles + self.cycles) + self.settle_cycles - PIPELINE_CYCLES
        ideal = ideal_count(data, band, tap, self.cycles)
        bias = ideal * math.exp(-max(begin, 0) * self.period / settle)
        wait = max(self.settle_cycles - PIPELINE_CYCLES, 0) * self.period
        step = abs(ideal - ideal_count(data, band, previous, self.cycles)) * math.exp(-wait / data["preset_tau_s"])
        return bias + step

    def __call__(self, band, tap, index, previous):
        return count_values(ideal_count(self.data, band, tap, self.cycles), self.allowance(band, tap, index, previous))


def exact_counts(data):
    return lambda band, tap, index, previous: count_values(ideal_count(data, band, tap))


# SEARCH

@dataclass(frozen=True, order=True)
class Outcome:
    band: int
    failed: bool
    fail_high: bool


def brackets(low, high, goal):
    return low >= goal >= high


def margin(low, high, goal):
    return min(low - goal, goal - high)


def decide(band, chosen, following, goal):
    """The bracket and centring decision between the chosen band and the next one up.
    chosen and following are (low, high) counts; following is None for band 15 or a
    chosen band above the target."""
    chosen_holds = brackets(*chosen, goal)
    following_holds = following is not None and brackets(*following, goal)
    if following_holds and chosen_holds:
        # margins as fractions of each band's reach, cross-multiplied
        better = margin(*following, goal) * (chosen[0] - chosen[1]) > margin(*chosen, goal) * (following[0] - following[1])
    else:
        better = following_holds
    if not chosen_holds and not following_holds:
        return Outcome(band, True, (following or chosen)[0] < goal)
    return Outcome(band + 1 if better else band, False, False)


def search(measure, goal):
    """Every outcome of the band search. measure(band, tap, index, previous tap) gives the
    counts that a window can read; a count that can read either side of a decision takes
    both branches."""
    outcomes = set()

    def approximate(bit, band, found, found_any, found_count, index):
        for value in measure(band, "centre", index, "centre"):
            below = value <= goal
            kept, kept_count = (band, value) if below else (found, found_count)
            if bit:
                approximate(bit >> 1, kept | bit, kept, found_any or below, kept_count, index + 1)
            elif below or found_any:
                bracket(kept, [kept_count], index + 1)
            else:
                # band 0 is never a trial, so it takes a count of its own
                bracket(0, measure(0, "centre", index + 1, "centre"), index + 2)

    def bracket(band, centre, index):
        for middle, low in product(centre, measure(band, "low", index, "centre")):
            for high in measure(band, "high", index + 1, "low"):
                if middle > goal or band == BANDS - 1:
                    outcomes.add(decide(band, (low, high), None, goal))
                    continue
                for next_low in measure(band + 1, "low", index + 2, "high"):
                    for next_high in measure(band + 1, "high", index + 3, "low"):
                        outcomes.add(decide(band, (low, high), (next_low, next_high), goal))

    approximate(4, 8, 0, False, None, 0)
    return outcomes


def predict(data, ratio, exact=False):
    """Every outcome that the plant's own counts allow for a ratio. exact takes every count
    as its ideal value, for plants whose counts are made whole."""
    return search(exact_counts(data) if exact else Counts(data), target(ratio))


def holders(data, ratio):
    """Bands whose end taps hold N times the reference."""
    goal = ratio * data["fref_hz"]
    result = []
    for band in range(BANDS):
        low, high = (float(np.interp(data["taps_v"][index], data["vtune_v"], data["f_hz"][band])) for index in (0, 2))
        if low >= goal >= high:
            result.append(band)
    return result


def covered(data, ratio):
    return bool(holders(data, ratio))


# DECISION PLANTS
# Counts against the target of every band near it, as (centre, low tap, high tap), for a
# pair of plants one count either side of a decision of the search.
FILLER_SPACING = 10
FILLER_REACH = 25
DECISIONS = {
    # band 5's centre at or one over the target: the search ends on band 6 or band 4
    "compare": lambda side: {4: (-30, 30, -90), 5: (side, 5, -60), 6: (30, 90, -30)},
    # band 5's low tap at or one under the target, band 6 short of it: lock in band 5 or fail
    "bracket_low": lambda side: {5: (-30, -side, -90), 6: (40, 100, 1)},
    # band 6's high tap at or one over the target, band 5 short of it: lock in band 6 or fail
    "bracket_high": lambda side: {5: (-30, -1, -90), 6: (30, 90, side)},
    # both hold it, band 6 as well centred as band 5 or one count better: band 5 or band 6
    "centring": lambda side: {5: (-20, 20, -60), 6: (20, 60, -20 - side)},
}


def decision_plant(data, ratio, decision, side, cycles=SEARCH_CYCLES):
    """A plant with whole counts whose search sits on one side of a decision: side 0 on the
    decision's edge, side 1 one count past it. The ring's curves are straight between the
    taps and carry on beyond them; everything else is the plant's own."""
    goal = target(ratio, cycles)
    chosen = DECISIONS[decision](side)
    first, last = min(chosen), max(chosen)
    result = dict(data)
    step = 2 * data["fref_hz"] / cycles
    vtunes, taps = data["vtune_v"], data["taps_v"]
    curves = []
    for band in range(BANDS):
        if band in chosen:
            centre, low, high = chosen[band]
        else:
            edge = first if band < first else last
            centre = chosen[edge][0] + FILLER_SPACING * (band - edge)
            low, high = centre + FILLER_REACH, centre - FILLER_REACH
        counts = [goal + low, goal + centre, goal + high]
        curve = []
        for vtune in vtunes:
            near, far = (0, 1) if vtune <= taps[1] else (1, 2)
            share = (vtune - taps[near]) / (taps[far] - taps[near])
            curve.append((counts[near] + share * (counts[far] - counts[near])) * step)
        curves.append(curve)
    result["f_hz"] = curves
    result["bias_settle_s"] = 1e-12
    result["pump_settle_s"] = 1e-12
    result["preset_tau_s"] = 1e-12
    return result
