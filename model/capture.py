import math
from dataclasses import dataclass

import numpy as np

REFERENCE_PERIOD_S = 4e-9
SUBPHASES = 16          # divider edge positions across one divide-by-two cycle
WINDOW_CYCLES = 8       # reference cycles between the two window ends
LEAD_CYCLES = 4         # reference cycles before the window starts
TOLERANCE = 1           # divide-by-two cycles
START_S = 1e-9          # no edge before the logic leaves reset


@dataclass
class EdgeTrain:
    """Divide-by-two rising edges at a steady rate, and the divider edges they launch."""
    ratio: int            # divide-by-two edges a divider edge
    period_s: float       # divide-by-two period
    first_s: float        # first edge, which launches a divider edge
    divider_delay_s: float

    def edges(self, stop):
        count = int(math.floor((stop - self.first_s) / self.period_s + 1e-9)) + 1
        return self.first_s + self.period_s * np.arange(max(count, 0))

    def launches(self, stop):
        return self.edges(stop)[::self.ratio]

    def divider_rises(self, stop):
        return self.launches(stop) + self.divider_delay_s


def falls(cycles):
    """refclk's falling edges, with refclk rising at every whole period."""
    return REFERENCE_PERIOD_S * (np.arange(cycles) + 0.5)


def window_train(ratio, start_phase, end_phase, divider_delay_s):
    """A train whose divider edges land at sub-cycle positions start_phase and end_phase
    (0 to 15, from half a divide-by-two cycle before refclk's fall to half a cycle after
    it) at the two window ends. The rate is off lock by the difference."""
    ends = falls(LEAD_CYCLES + WINDOW_CYCLES + 1)[[LEAD_CYCLES, LEAD_CYCLES + WINDOW_CYCLES]]
    shift = (end_phase - start_phase) / SUBPHASES
    period = (ends[1] - ends[0]) / (ratio * WINDOW_CYCLES - shift)
    launch_at_start = ends[0] + ((start_phase + 0.5) / SUBPHASES - 0.5) * period - divider_delay_s
    # back off by whole divider cycles to the first launch after START_S
    back = math.floor((launch_at_start - START_S) / (ratio * period))
    return EdgeTrain(ratio, period, launch_at_start - back * ratio * period, divider_delay_s)


def python_count(train, start, end):
    """Divide-by-two edges after start, up to and including end."""
    edges = train.edges(end + train.period_s)
    return int(np.sum((edges > start) & (edges <= end)))


def phase_after(train, when):
    """Divide-by-two edges since the last launch, up to and including when."""
    edges = train.edges(when)
    if len(edges) == 0:
        raise ValueError(f"no divide-by-two edge before {when * 1e9:.3f} ns")
    return (len(edges) - 1) % train.ratio


def capture_word(train, fall):
    """The word taken for one refclk fall: the divider edges counted and the TSPC phase,
    both just after the first divide-by-two edge after the fall."""
    arming = train.edges(fall + train.period_s)
    arming = arming[arming > fall][0]
    count = int(np.sum(train.divider_rises(arming + train.period_s) <= arming + train.period_s))
    return count, phase_after(train, arming)


def total(word, ratio):
    count, phase = word
    return count * ratio + phase


def window_misses(measured, expected, tolerance=TOLERANCE):
    """(index, measured, expected) of every window count more than tolerance off."""
    measured, expected = list(measured), list(expected)
    if len(measured) != len(expected):
        raise ValueError(f"{len(measured)} measured and {len(expected)} expected window counts")
    if not expected:
        raise ValueError("no window count to check")
    return [(index, got, want) for index, (got, want) in enumerate(zip(measured, expected))
            if abs(got - want) > tolerance]
