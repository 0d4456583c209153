from dataclasses import dataclass

import numpy as np

from model import measure
from model.spice import SimulationError, prepare, run

HALF_EDGES = {16: 8, 18: 9, 20: 10}  # divide-by-two edges per divider edge
BITS = 4                             # ds0 to ds3: pre1, pre2, count0, count1
SAMPLES = 11                         # reference falls a run

# The arming flip-flop may take a reference fall on either of two clock edges when the
# fall is this close to the first of them.
APERTURE_S = 30e-12

# A state bit within 30% of vdd of mid-rail at its read is neither level.
LEVEL_MARGIN = 0.3

# In lock refclk falls one divider delay after a rising clock edge, 77 ps at ff to 139 ps
# at ss.
LOCK_AFTER_EDGE_S = (77e-12, 139e-12)

# The divide-by-two rate at the top of the highest band, from the vco bench's f_high_ghz
# (6.58, 6.01 and 7.36 GHz at the ring).
FASTEST_HZ = {"tt": 3.29e9, "ss": 3.005e9, "ff": 3.68e9}


# TSPC STATE

def tspc_states(half_edges):
    """(pre1, pre2, count0, count1) after each divide-by-two edge, from the edge that raises
    count1 (phase 0) to the last before the next one."""
    if half_edges not in (8, 9, 10):
        raise ValueError(f"no TSPC ratio of {half_edges}")
    nsel1, nsel0 = half_edges == 10, half_edges == 9
    pre1, pre2, count0, count1 = 1, 0, 0, 1
    states = []
    for _ in range(half_edges):
        states.append((pre1, pre2, count0, count1))
        control = count1 and (nsel1 or (nsel0 and count0))
        next_pre1, next_pre2 = int(not (pre1 or pre2)), int(pre1 and control)
        if next_pre1 and not pre1:
            count0 ^= 1
            if not count0:
                count1 ^= 1
        pre1, pre2 = next_pre1, next_pre2
    if states[0] != (pre1, pre2, count0, count1):
        raise ValueError(f"the TSPC sequence for {half_edges} does not close")
    return states


def state_word(state):
    return sum(bit << weight for weight, bit in enumerate(state))


def decode(word, half_edges):
    """The divide-by-two phase of a captured state word, or None for a word outside the ratio's cycle."""
    words = [state_word(state) for state in tspc_states(half_edges)]
    return words.index(word) if word in words else None


# EDGES

def launch_edges(clock_edges, divider_edges):
    """The last clock edge before each divider edge."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    index = np.searchsorted(clock_edges, divider_edges, side="left") - 1
    if np.any(index < 0):
        raise ValueError("a divider edge comes before the first clock edge")
    return clock_edges[index]


def expected_phase(edge, clock_edges, divider_edges):
    """Clock edges from the last launch up to and including edge, or None before the first launch."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    launches = launch_edges(clock_edges, divider_edges)
    earlier = launches[launches <= edge]
    if len(earlier) == 0:
        return None
    return int(np.sum((clock_edges > earlier[-1]) & (clock_edges <= edge)))


def arming_edges(fall, clock_edges):
    """Clock edges that may arm the capture for a reference fall: the first after it, and the
    next as well when the fall is inside the aperture of the first."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    after = clock_edges[clock_edges > fall - APERTURE_S]
    if len(after) == 0:
        return []
    allowed = [after[0]]
    if after[0] - fall < APERTURE_S and len(after) > 1:
        allowed.append(after[1])
    return allowed


def edge_offset(fall, clock_edges):
    """A fall's time after the last clock edge at or before it."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    before = clock_edges[clock_edges <= fall]
    if len(before) == 0:
        raise ValueError("a reference fall comes before the first clock edge")
    return fall - before[-1]


def read_word(time, bits, when, vdd):
    word = 0
    for weight, wave in enumerate(bits):
        level = float(np.interp(when, time, wave))
        if abs(level - vdd / 2) < LEVEL_MARGIN * vdd / 2:
            raise SimulationError(f"state bit {weight} is at neither level at {when * 1e9:.3f} ns")
        word += int(level > vdd / 2) << weight
    return word


# ONE RUN

@dataclass
class Comparison:
    samples: int
    wrong: int          # a word that is not the state after its arming edge
    late: int           # a capture on an edge that may not arm it, or none at all
    lock: int           # samples at the lock alignment
    wrong_lock: int


def check_waves(data, ratio, vdd):
    """Every captured word of one run against the state after the clock edge that armed it."""
    half = vdd / 2
    time = data["time"]
    clock = measure.crossings(time, data["v(ck)"], half, "rise")
    divider = measure.crossings(time, data["v(out)"], half, "rise")
    falls = measure.crossings(time, data["v(ref)"], half, "fall")
    strobes = measure.crossings(time, data["v(capture)"], half, "rise")
    if len(divider) < 2 or len(falls) < 2 or len(clock) < 2:
        raise SimulationError(f"N = {ratio}: {len(clock)} clock, {len(divider)} divider and "
                              f"{len(falls)} reference edges")
    period = float(np.median(np.diff(clock)))
    bits = [data[f"v(ds{bit})"] for bit in range(BITS)]

    samples = wrong = late = lock = wrong_lock = 0
    for index, fall in enumerate(falls):
        following = falls[index + 1] if index + 1 < len(falls) else time[-1]
        if fall + 2 * period + 0.1e-9 > following:
            continue
        arming = expected_phase(fall, clock, divider)
        if arming is None:
            continue
        samples += 1
        aligned = LOCK_AFTER_EDGE_S[0] <= edge_offset(fall, clock) <= LOCK_AFTER_EDGE_S[1]
        lock += aligned
        strobe = strobes[(strobes > fall) & (strobes < following)]
        if len(strobe) == 1:
            armed_by = clock[clock < strobe[0]][-1]
            late += not any(abs(armed_by - edge) < 1e-13 for edge in arming_edges(fall, clock))
            phase = decode(read_word(time, bits, following, vdd), HALF_EDGES[ratio])
            miss = phase != expected_phase(armed_by, clock, divider)
        else:
            late += 1
            miss = True
        wrong += miss
        wrong_lock += miss and aligned
    if samples == 0:
        raise SimulationError(f"N = {ratio}: no reference fall with a capture to check")
    return Comparison(samples, wrong, late, lock, wrong_lock)


def div_state_figures(corner, fastest=False):
    """The capture at each ratio's lock rate, or with fastest at the top band's rate."""
    if fastest and corner.name not in FASTEST_HZ:
        raise SimulationError(f"no fastest band rate for corner {corner.name}")
    folder = prepare(corner, "div_state")
    log = run(folder, "bench/div_state.sp", {"fast": FASTEST_HZ[corner.name] if fastest else 0})
    names = ["v(ck)", "v(out)", "v(ref)", "v(capture)"] + [f"v(ds{bit})" for bit in range(BITS)]
    figures = {}
    for ratio in HALF_EDGES:
        if f"written=state_{ratio}.txt" not in log:
            raise SimulationError(f"N = {ratio}: the run wrote no waveforms")
        data = measure.read_wrdata(folder / f"state_{ratio}.txt", names)
        result = check_waves(data, ratio, corner.vdd)
        if result.samples < SAMPLES - 1:
            raise SimulationError(f"N = {ratio}: {result.samples} samples, expected {SAMPLES}")
        if result.lock == 0:
            raise SimulationError(f"N = {ratio}: no sample at the lock alignment")
        figures[f"samples_n{ratio}"] = result.samples
        figures[f"lock_samples_n{ratio}"] = result.lock
        figures[f"wrong_n{ratio}"] = result.wrong
        figures[f"wrong_lock_n{ratio}"] = result.wrong_lock
        figures[f"late_n{ratio}"] = result.late
    figures["wrong_words"] = sum(figures[f"wrong_n{ratio}"] for ratio in HALF_EDGES)
    figures["late_captures"] = sum(figures[f"late_n{ratio}"] for ratio in HALF_EDGES)
    figures["words_ok"] = int(figures["wrong_words"] == 0 and figures["late_captures"] == 0)
    return figures
