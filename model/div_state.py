from dataclasses import dataclass

import numpy as np

from model import measure
from model.spice import SimulationError, prepare, run

HALF_EDGES = {16: 8, 18: 9, 20: 10}  # divide-by-two edges per divider edge
BITS = 4
SAMPLES = 12  # reference falling edges a ratio

# A sample from 30 ps before a clock edge to 150 ps after it is inside the aperture. The
# state ripples from the clock through pre1, count0 and count1 for up to about 100 ps
# at ss, and the latch needs its own setup and hold on top.
APERTURE_BEFORE_S = 30e-12
APERTURE_AFTER_S = 150e-12

# The phase bits are read half a reference period after the sampling edge, and a bit
# within 30% of vdd of mid-rail there is neither level.
READ_FRACTION = 0.5
LEVEL_MARGIN = 0.3


@dataclass
class Comparison:
    samples: int
    wrong: int
    wrong_near_edge: int
    worst_offset_s: float  # offset from the nearest clock edge of the wrong sample farthest from one


def launch_edges(clock_edges, divider_edges):
    """The last clock edge before each divider edge."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    index = np.searchsorted(clock_edges, divider_edges, side="left") - 1
    if np.any(index < 0):
        raise ValueError("a divider edge comes before the first clock edge")
    return clock_edges[index]


def expected_phases(samples, clock_edges, divider_edges):
    """Clock edges after the one that launched the last divider edge, up to each sample.
    Samples before the first launch are dropped, so only later ones are returned."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    launches = launch_edges(clock_edges, divider_edges)
    samples = np.asarray(samples, dtype=float)
    samples = samples[samples > launches[0]]
    last = launches[np.searchsorted(launches, samples, side="left") - 1]
    counts = np.searchsorted(clock_edges, samples, side="right") - np.searchsorted(clock_edges, last, side="right")
    return samples, counts


def edge_offsets(samples, clock_edges):
    """Each sample's time after its nearest clock edge, negative when it comes before it."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    after = np.clip(np.searchsorted(clock_edges, samples), 1, len(clock_edges) - 1)
    late = np.asarray(samples) - clock_edges[after - 1]
    early = np.asarray(samples) - clock_edges[after]
    return np.where(np.abs(late) <= np.abs(early), late, early)


def latched_values(time, bits, read_times, vdd):
    """The phase word at each read time; a bit near mid-rail raises."""
    value = np.zeros(len(read_times), dtype=int)
    for weight, wave in enumerate(bits):
        levels = np.interp(read_times, time, wave)
        if np.any(np.abs(levels - vdd / 2) < LEVEL_MARGIN * vdd / 2):
            raise SimulationError(f"phase bit {weight} is at neither level at a read")
        value += (levels > vdd / 2).astype(int) << weight
    return value


def compare(expected, latched, offsets):
    if not len(expected) == len(latched) == len(offsets):
        raise ValueError("expected, latched and offsets differ in length")
    if len(expected) == 0:
        raise ValueError("no sample to compare")
    near = (offsets >= -APERTURE_BEFORE_S) & (offsets <= APERTURE_AFTER_S)
    wrong = np.asarray(expected) != np.asarray(latched)
    away = wrong & ~near
    farthest = float(np.max(np.abs(offsets[wrong]))) if np.any(wrong) else 0.0
    return Comparison(len(expected), int(np.sum(away)), int(np.sum(wrong & near)), farthest)


def check_waves(data, ratio, vdd):
    """Compare every latched phase word in one run with the count taken from its waveforms."""
    half = vdd / 2
    clock = measure.crossings(data["time"], data["v(ck)"], half, "rise")
    divider = measure.crossings(data["time"], data["v(out)"], half, "rise")
    reference = measure.crossings(data["time"], data["v(ref)"], half, "fall")
    if len(divider) < 2 or len(reference) < 2:
        raise SimulationError(f"N = {ratio}: {len(divider)} divider and {len(reference)} reference edges")
    period = float(np.median(np.diff(reference)))
    reference = reference[reference + READ_FRACTION * period < data["time"][-1]]
    samples, counts = expected_phases(reference, clock, divider)
    if np.any(counts >= HALF_EDGES[ratio]):
        raise SimulationError(f"N = {ratio}: a count of {counts.max()} exceeds the ratio")
    bits = [data[f"v(dp{bit})"] for bit in range(BITS)]
    latched = latched_values(data["time"], bits, samples + READ_FRACTION * period, vdd)
    return compare(counts, latched, edge_offsets(samples, clock))


def div_state_figures(corner):
    folder = prepare(corner, "div_state")
    log = run(folder, "bench/div_state.sp", {})
    figures = {}
    for ratio in HALF_EDGES:
        if f"written=state_{ratio}.txt" not in log:
            raise SimulationError(f"N = {ratio}: the run wrote no waveforms")
        names = ["v(ck)", "v(out)", "v(ref)"] + [f"v(dp{bit})" for bit in range(BITS)]
        data = measure.read_wrdata(folder / f"state_{ratio}.txt", names)
        result = check_waves(data, ratio, corner.vdd)
        if result.samples < SAMPLES - 2:
            raise SimulationError(f"N = {ratio}: {result.samples} samples, expected {SAMPLES}")
        figures[f"samples_n{ratio}"] = result.samples
        figures[f"wrong_n{ratio}"] = result.wrong
        figures[f"near_edge_wrong_n{ratio}"] = result.wrong_near_edge
        figures[f"farthest_wrong_ps_n{ratio}"] = round(result.worst_offset_s * 1e12, 1)
    figures["wrong_samples"] = sum(figures[f"wrong_n{ratio}"] for ratio in HALF_EDGES)
    return figures
