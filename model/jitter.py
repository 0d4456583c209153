import math
import subprocess

import numpy as np

from model import fits, loopeq, measure, ring
from model.ring import BANDS, TAP_MARGIN, WINDOW_MARGIN, interpolate_vtune, tuning_curves
from model.spice import ROOT, SimulationError, prepare, printed, run

REFERENCE_HZ = 250e6
BAND_HZ = (10e3, 100e6)
BOLTZMANN = 1.380649e-23

# KICK RUN
START_S = 3.0e-9  # the ring reaches its steady phases by then at ss
KICKS = 24
KICK_CYCLES = 5
# The extra part of a cycle between kicks is the golden section, so the kicks spread
# over the cycle for a ring within about 2% of its nominal period. Further off they
# bunch, which the read refuses.
KICK_SPACING = KICK_CYCLES + (3 - math.sqrt(5)) / 2
MAX_GAP = 0.2  # largest share of the cycle left without a kick
SETTLE_CYCLES = 2  # cycles left out after a kick while the swing recovers
KICK_CHARGE_C = 1e-15
KICK_WIDTH_S = 4e-12
MAX_STEP_S = 4e-12
KICK_NODE = "ring4p"
HARMONICS = 4
MAX_STEP_RAD = 0.5  # 1 fC gives under 0.1 rad; more is a slipped cycle or a kick out of scale


# KICK TRAIN

def kick_times(period):
    return START_S + KICK_SPACING * period * np.arange(1, KICKS + 1)


def kick_source(times, charge=KICK_CHARGE_C, width=KICK_WIDTH_S):
    """Triangular current pulses of the given charge into the kicked node."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - width / 2, 0.0), (time, peak), (time + width / 2, 0.0)]
    pairs = " ".join(f"{time:.6e} {current:.6e}" for time, current in points)
    return f"Ikick 0 {KICK_NODE} pwl({pairs})\n"


def kick_stop(times, period):
    last = times[-1] + KICK_SPACING * period
    return float(np.ceil(last / 0.1e-9)) * 0.1e-9


# PHASE STEPS

def phase_steps(edges, kicks, period, settle=SETTLE_CYCLES):
    """Phase step in radians at each kick, from the rising edges before and after it.

    Each kick's edges are fitted with one line and a quadratic drift shared by both
    sides, plus a step in time after the kick. A later edge is a phase lag, so the
    step in phase is minus 2 pi times the time step over the period.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.size < 2 or kicks.size == 0:
        raise ValueError("no edges or no kicks to read")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("edges and kicks must be in increasing time")
    bounds = np.concatenate(([kicks[0] - KICK_SPACING * period], kicks, [kicks[-1] + KICK_SPACING * period]))
    # Cycles are counted by the edges' own order, since a rounded time over the period
    # slips a whole cycle where an edge lies half a period from the kick.
    numbers = np.arange(edges.size)
    steps = []
    for index, kick in enumerate(kicks):
        before = (edges > bounds[index] + settle * period) & (edges < kick)
        after = (edges > kick + settle * period) & (edges < bounds[index + 2])
        if before.sum() < 3 or after.sum() < 3:
            raise ValueError(f"kick at {kick * 1e9:.3f} ns has {before.sum()} edges before and "
                             f"{after.sum()} after, fewer than 3")
        times = np.concatenate((edges[before], edges[after]))
        count = np.concatenate((numbers[before], numbers[after])) - np.searchsorted(edges, kick)
        side = np.concatenate((np.zeros(before.sum()), np.ones(after.sum())))
        design = np.column_stack((np.ones_like(count), count, count ** 2, side))
        solution, *_ = np.linalg.lstsq(design, times - kick, rcond=None)
        steps.append(-2 * np.pi * solution[3] / solution[1])
    steps = np.array(steps)
    if np.any(np.abs(steps) > MAX_STEP_RAD):
        raise ValueError(f"a phase step of {np.max(np.abs(steps)):.3f} rad is no small kick")
    return steps


def kick_phases(crossings, kicks):
    """Phase of the cycle in radians at each kick, from the node's rising zero crossings."""
    crossings = np.asarray(crossings, dtype=float)
    phases = []
    for kick in kicks:
        index = np.searchsorted(crossings, kick) - 1
        if index < 1 or index >= crossings.size:
            raise ValueError(f"no whole cycle of the node around the kick at {kick * 1e9:.3f} ns")
        period = crossings[index] - crossings[index - 1]
        phases.append(2 * np.pi * ((kick - crossings[index]) / period % 1.0))
    return np.array(phases)


def largest_gap(phases):
    """Largest share of the cycle between neighbouring kick phases, going round."""
    ordered = np.sort(np.asarray(phases, dtype=float) % (2 * np.pi)) / (2 * np.pi)
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))))


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients of a Fourier series in phase, fitted by least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} points cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * order - 1] * np.cos(order * phases)
        result += coefficients[2 * order] * np.sin(order * phases)
    return result


# KICK RUN AND ITS READING

KICK_VECTORS = ("v(clk0)", "v(ring4p)", "v(ring4n)", "v(xvco.ring3p)", "v(xvco.ring3n)",
                "v(xvco.ring1p)", "v(xvco.ring1n)", "v(pload)", "v(xvco.nswing)", "v(nbias)")


def kick_run(corner, band, vtune, ratio, charge=KICK_CHARGE_C, max_step=MAX_STEP_S, tag=""):
    period = 1 / (ratio * REFERENCE_HZ)
    kicks = kick_times(period)
    folder = prepare(corner, f"jitter_kick_n{ratio}{tag}")
    (folder / "kicks.spice").write_text(kick_source(kicks, charge))
    settings = {"band": band, "vlock": f"{vtune:.5f}", "tstop": f"{kick_stop(kicks, period):.4e}",
                "maxstep": f"{max_step:.1e}"}
    run(folder, "bench/jitter_kick.sp", settings)
    return measure.read_wrdata(folder / "kick.txt", KICK_VECTORS), kicks


def rising_zero(data, positive, negative):
    return measure.crossings(data["time"], data[positive] - data[negative], 0.0, "rise")


def settled_cycle(crossings, first_kick):
    """Start and end of the last whole cycle of a node before the first kick."""
    before = crossings[crossings < first_kick]
    if before.size < 2:
        raise ValueError("no whole cycle of the ring before the first kick")
    return before[-2], before[-1]


def impulse_sensitivity(data, kicks, vdd):
    """Each kick's phase in the cycle and its phase step, and the ring's period from the
    last settled cycle before the first kick."""
    edges = measure.crossings(data["time"], data["v(clk0)"], vdd / 2, "rise")
    start, stop = settled_cycle(edges, kicks[0])
    period = stop - start
    steps = phase_steps(edges, kicks, period)
    phases = kick_phases(rising_zero(data, "v(ring4p)", "v(ring4n)"), kicks)
    if largest_gap(phases) > MAX_GAP:
        raise ValueError(f"the kicks leave {largest_gap(phases):.2f} of the cycle bare; the ring at "
                         f"{1 / period / 1e9:.3f} GHz is too far from its nominal")
    return phases, steps, period


# CELL NOISE AT THE CYCLE'S BIAS POINTS

PHASE_POINTS = 12
NOISE_NODES = ("ring4p", "ring1p")
NODE_PAIRS = {"ring4p": ("v(ring4p)", "v(ring4n)"), "ring1p": ("v(xvco.ring1p)", "v(xvco.ring1n)")}
# Cells 2 and 4 are alike and so are cells 1 and 3, and each node of a pair sees the
# other's noise half a cycle later, so every measured node stands for four.
NODE_COPIES = 4
FLICKER_FIT_HZ = (1e3, 10e6)


def operating_points(data, kicks, count=PHASE_POINTS):
    """Every held voltage of the noise deck at count phases of a settled cycle, phase
    zero being the rising zero crossing of ring4p - ring4n."""
    start, stop = settled_cycle(rising_zero(data, "v(ring4p)", "v(ring4n)"), kicks[0])
    names = {"v3p": "v(xvco.ring3p)", "v3n": "v(xvco.ring3n)", "v4p": "v(ring4p)", "v4n": "v(ring4n)",
             "v1p": "v(xvco.ring1p)", "v1n": "v(xvco.ring1n)", "vpload": "v(pload)",
             "vnswing": "v(xvco.nswing)", "vnbias": "v(nbias)"}
    phases = 2 * np.pi * np.arange(count) / count
    times = start + (stop - start) * phases / (2 * np.pi)
    points = [{key: float(np.interp(time, data["time"], data[name])) for key, name in names.items()}
              for time in times]
    return phases, points


def node_swings(data, kicks):
    """Single-ended peak-to-peak swing and phase offset from ring4p of each noise node."""
    start, stop = settled_cycle(rising_zero(data, "v(ring4p)", "v(ring4n)"), kicks[0])
    inside = (data["time"] >= start) & (data["time"] <= stop)
    result = {}
    for node, (positive, negative) in NODE_PAIRS.items():
        crossings = rising_zero(data, positive, negative)
        later = crossings[crossings >= start]
        if later.size == 0:
            raise ValueError(f"{node} has no rising crossing after {start * 1e9:.3f} ns")
        shift = 2 * np.pi * ((later[0] - start) / (stop - start) % 1.0)
        result[node] = (float(np.ptp(data[positive][inside])), shift)
    return result


def read_spectrum(path):
    """Frequency and one-sided PSD from a wrdata file of onoise_spectrum (V/sqrt(Hz))."""
    table = measure.read_wrdata(path, ["onoise_spectrum"], scale="frequency")
    if np.any(table["onoise_spectrum"] < 0):
        raise ValueError(f"{path}: negative noise density")
    return table["frequency"], table["onoise_spectrum"] ** 2


def density_on(frequency, spectrum):
    """A noise density moved onto another grid, straight in log-log."""
    source_frequency, density = spectrum
    return np.exp(np.interp(np.log(frequency), np.log(source_frequency), np.log(density)))


def noise_fit(frequency, psd, ring_hz):
    """White floor at the ring's frequency and the flicker coefficient K of K/f, fitted
    with a floor of its own over FLICKER_FIT_HZ with equal weight on each point's share."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size < 4 or frequency[0] > FLICKER_FIT_HZ[0] * 1.01 or frequency[-1] < ring_hz:
        raise ValueError("the spectrum does not span the flicker fit and the ring's frequency")
    inside = (frequency >= FLICKER_FIT_HZ[0]) & (frequency <= FLICKER_FIT_HZ[1])
    design = np.column_stack((np.ones(inside.sum()), 1 / frequency[inside])) / psd[inside, None]
    (floor, flicker), *_ = np.linalg.lstsq(design, np.ones(inside.sum()), rcond=None)
    white = float(np.exp(np.interp(np.log(ring_hz), np.log(frequency), np.log(psd))))
    return white, max(float(flicker), 0.0), float(floor)


def noise_runs(corner, band, vtune, ratio, points):
    """White floor, flicker coefficient and capacitance of each noise node at each point."""
    result = {node: {"white": [], "flicker": [], "capacitance": []} for node in NOISE_NODES}
    for index, point in enumerate(points):
        folder = prepare(corner, f"jitter_noise_n{ratio}_p{index}")
        settings = {"band": band, "vlock": f"{vtune:.5f}"}
        settings.update({key: f"{value:.6f}" for key, value in point.items()})
        log = run(folder, "bench/jitter_noise.sp", settings)
        for node in NOISE_NODES:
            frequency, psd = read_spectrum(folder / f"noise_{node}.txt")
            white, flicker, _ = noise_fit(frequency, psd, ratio * REFERENCE_HZ)
            result[node]["white"].append(white)
            result[node]["flicker"].append(flicker)
            result[node]["capacitance"].append(printed(log, f"cap_{node}"))
    return {node: {key: np.array(values) for key, values in table.items()} for node, table in result.items()}


# PHASE NOISE OF THE FREE RING

def ring_phase_noise(frequency, isf, nodes):
    """L(f) of the free ring as a ratio per Hz, in the impulse sensitivity form.

    isf holds the kicked node's Fourier coefficients. Each node gives its phases, its
    offset from the kicked node, q_max, and its white floor and flicker coefficient at
    each phase. The cyclostationary noise is taken as the ISF times the local density:
    white noise adds its mean square, flicker noise the square of its mean.
    """
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros_like(frequency)
    parts = {}
    for name, node in nodes.items():
        gamma = fourier_eval(isf, node["phases"] - node["shift"])
        white = np.mean(gamma ** 2 * node["white"])
        flicker = np.mean(gamma * np.sqrt(node["flicker"])) ** 2
        scale = node["copies"] / (2 * node["qmax"] ** 2 * (2 * np.pi * frequency) ** 2)
        parts[name] = scale * (white + flicker / frequency)
        total = total + parts[name]
    return total, parts


# BIAS NODES

BIAS_NODES = ("pload", "nswing")
BIAS_STEP_V = 0.005
SWING_LINE = "Xswing vtune b0 b1 b2 b3 pload ntail nswing vdd vss vco_swing"


def step_source(name, plus, minus, values):
    """A source that holds each value for one of the ring module's dwells, with 20 ps steps."""
    points = [(0.0, values[0])]
    for index, (begin, _) in enumerate(ring.step_windows(len(values))):
        if index:
            edge = begin - ring.SETTLE_S
            points += [(edge - 20e-12, values[index - 1]), (edge, values[index])]
    pairs = " ".join(f"{time:.4e} {value:.5f}" for time, value in points)
    return f"{name} {plus} {minus} pwl({pairs})\n"


def split_swing(cells, values):
    """The cells text with a stepped source between the swing control and the ring tails."""
    if cells.count(SWING_LINE) != 1:
        raise SimulationError("the ring's swing control line is not found once in the cells")
    line = SWING_LINE.replace(" nswing ", " nswingb ")
    return cells.replace(SWING_LINE, line + "\n" + step_source("Vnswing", "nswing", "nswingb", values))


def bias_gain(corner, band, vtune, ratio):
    """Ring frequency change per volt on pload and on nswing, each from a step either side."""
    step = BIAS_STEP_V
    pload, nswing = [-step, step, 0.0, 0.0], [0.0, 0.0, -step, step]
    folder = prepare(corner, f"jitter_bias_gain_n{ratio}")
    cells = folder / "cells.spice"
    cells.write_text(split_swing(cells.read_text(), nswing))
    (folder / "stimulus.spice").write_text(step_source("Vpload", "pload", "ploadb", pload))
    settings = {"band": band, "vlock": f"{vtune:.5f}", "tstop": f"{ring.stop_time(len(pload)):.4e}",
                "maxstep": f"{MAX_STEP_S:.1e}"}
    run(folder, "bench/jitter_bias_gain.sp", settings)
    frequency = ring.read_steps(folder, corner.vdd, len(pload))[0]
    return (frequency[1] - frequency[0]) / (2 * step), (frequency[3] - frequency[2]) / (2 * step)


def bias_noise(corner, band, vtune, ratio):
    """Noise density on pload, and on nswing with pload's own noise shorted."""
    spectra = {}
    for hold, node in enumerate(BIAS_NODES):
        folder = prepare(corner, f"jitter_bias_noise_n{ratio}_{node}")
        run(folder, "bench/jitter_bias.sp", {"band": band, "vlock": f"{vtune:.5f}", "hold": hold})
        spectra[node] = read_spectrum(folder / f"noise_{node}.txt")
    return spectra


# IN-BAND SOURCES

PUMP_CODE = 26  # the standalone job's code; the model bench takes the trimmed one


def pump_noise(corner, vtune, ratio, code=PUMP_CODE):
    """Pump current and its noise density at vctrl with both sides on."""
    currents = {}
    for label, upon, dnon in (("both", 1, 1), ("up", 1, 0), ("down", 0, 1)):
        folder = prepare(corner, f"jitter_pump_n{ratio}_{label}")
        log = run(folder, "bench/jitter_pump.sp", {"vlock": f"{vtune:.5f}", "icp": code, "upon": upon, "dnon": dnon})
        currents[label] = printed(log, "pump_current")
        if label == "both":
            frequency, psd = read_spectrum(folder / "noise_pump.txt")
    icp = (abs(currents["up"]) + abs(currents["down"])) / 2
    if icp <= 0:
        raise SimulationError("the pump delivers no current")
    return icp, frequency, psd


def resistor_noise(frequency, temperature_c, resistance, capacitance):
    """R1's thermal noise as the current it puts into vctrl beside the pump (A^2/Hz)."""
    impedance = resistance + 1 / (2j * np.pi * np.asarray(frequency) * capacitance)
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance / np.abs(impedance) ** 2


def r3_noise(frequency, temperature_c, filter):
    """R3's thermal noise as the voltage it leaves on vtune with the pump idle (V^2/Hz),
    divided between C3 and the impedance at vctrl."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    at_vctrl = 1 / (1 / (filter.r1 + 1 / (s * filter.c1)) + s * filter.c2)
    across_c3 = 1 / (s * filter.c3)
    share = across_c3 / (across_c3 + filter.r3 + at_vctrl)
    return 4 * BOLTZMANN * (temperature_c + 273.15) * filter.r3 * np.abs(share) ** 2


# THE LOOP

def log_grid(band=BAND_HZ, per_decade=40):
    decades = np.log10(band[1] / band[0])
    return np.logspace(np.log10(band[0]), np.log10(band[1]), int(round(decades * per_decade)) + 1)


def integrated_jitter(frequency, phase_psd, output_hz, band=BAND_HZ):
    """rms time jitter in seconds from a one-sided phase noise density (rad^2/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if frequency.size != phase_psd.size or frequency.size < 2:
        raise ValueError("frequency and density differ in length or are too short")
    if not np.all(np.isfinite(phase_psd)) or np.any(phase_psd < 0):
        raise ValueError("phase noise density is negative or not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise ValueError("frequency grid does not rise through the whole band")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    # Trapezoids in log frequency follow a power law far better than in frequency.
    variance = np.trapezoid(phase_psd[inside] * frequency[inside], np.log(frequency[inside]))
    return float(np.sqrt(variance) / (2 * np.pi * output_hz))


def closed_loop(open_loop, frequency):
    gain = np.asarray(open_loop(np.asarray(frequency, dtype=float)), dtype=complex)
    if gain.shape != np.shape(frequency) or not np.all(np.isfinite(gain)):
        raise ValueError("the open-loop gain is not a finite array on the grid")
    return gain / (1 + gain)


def control_noise(frequency, gain_hz_per_v, voltage_psd, closed):
    """One-sided output phase noise (rad^2/Hz) of a voltage density on a control input of
    the ring: Kp^2 S_v / f^2 free running, times |1 - H|^2 once the loop closes."""
    frequency = np.asarray(frequency, dtype=float)
    return gain_hz_per_v ** 2 * np.asarray(voltage_psd) / frequency ** 2 * np.abs(1 - np.asarray(closed)) ** 2


def pump_on_time(reset_s):
    """Both pump sides run for the detector's reset every reference cycle."""
    if not (np.isfinite(reset_s) and 0 < reset_s < 0.5 / REFERENCE_HZ):
        raise ValueError(f"a detector reset of {reset_s * 1e12:.1f} ps is no pump on-time")
    return float(reset_s)


def measure_sources(corner, band, vtune, ratio, icp_code=PUMP_CODE):
    """The runs behind the estimate at one lock point: kicks, .noise of the cells, the bias
    nodes and the pump.

    The ring's noise comes from its impulse sensitivity and .noise at the cycle's bias
    points, the bias nodes' from .noise and the ring's gain from each, the pump's from
    .noise with both sides on. Every figure is an estimate from the schematic, because
    ngspice has no periodic noise.
    """
    data, kicks = kick_run(corner, band, vtune, ratio)
    phases, steps, period = impulse_sensitivity(data, kicks, corner.vdd)
    point_phases, points = operating_points(data, kicks)
    cells = noise_runs(corner, band, vtune, ratio, points)
    swings = node_swings(data, kicks)

    qmax = {node: float(np.mean(cells[node]["capacitance"])) * swings[node][0] for node in NOISE_NODES}
    gamma = steps * qmax["ring4p"] / KICK_CHARGE_C
    isf = fourier_fit(phases, gamma)
    nodes = {node: {"phases": point_phases, "shift": swings[node][1], "qmax": qmax[node], "copies": NODE_COPIES,
                    "white": cells[node]["white"], "flicker": cells[node]["flicker"]} for node in NOISE_NODES}
    icp, pump_frequency, pump_psd = pump_noise(corner, vtune, ratio, icp_code)
    gains = dict(zip(BIAS_NODES, bias_gain(corner, band, vtune, ratio)))
    spectra = bias_noise(corner, band, vtune, ratio)
    return {"ratio": ratio, "period": period, "phases": phases, "gamma": gamma, "isf": isf, "nodes": nodes,
            "qmax": qmax, "cells": cells, "icp": icp, "pump": (pump_frequency, pump_psd), "gains": gains,
            "spectra": spectra}


def loop_jitter(corner, measured, ratio, open_loop, reset_s, filter, kvco, icp=None, delivery=1.0):
    """The estimate for a loop at ratio from the runs at one lock point, with the pump on
    for the detector's reset, the corner's filter and the lock point's |Kvco| (Hz/V).

    Where ratio or icp differ from the measured point's, the free ring's and the bias
    nodes' phase noise scale with the carrier squared (the same fractional frequency
    noise) and the pump's noise current with its current, which is an estimate on top of
    the estimate. A current at the filter is referred to phase through the charge that
    the pump delivers per second of phase error, its DC current times delivery.
    """
    output_hz = ratio * REFERENCE_HZ
    carrier = (ratio / measured["ratio"]) ** 2
    icp = measured["icp"] if icp is None else icp
    duty = pump_on_time(reset_s) * REFERENCE_HZ
    isf, nodes, gains, spectra = measured["isf"], measured["nodes"], measured["gains"], measured["spectra"]
    curve = fourier_eval(isf, np.linspace(0, 2 * np.pi, 720, endpoint=False))

    frequency = log_grid()
    free_ring, ring_parts = ring_phase_noise(frequency, isf, nodes)
    free_ring = free_ring * carrier
    closed = closed_loop(open_loop, frequency)
    pump_current = duty * density_on(frequency, measured["pump"]) * icp / measured["icp"]
    resistor = resistor_noise(frequency, corner.temp, filter.r1, filter.c1)
    to_output = (2 * np.pi / (icp * delivery)) ** 2 * ratio ** 2 * np.abs(closed) ** 2

    # one-sided phase noise at the output (rad^2/Hz)
    sources = {"ring": 2 * free_ring * np.abs(1 - closed) ** 2}
    for node in BIAS_NODES:
        sources[node] = carrier * control_noise(frequency, gains[node], density_on(frequency, spectra[node]), closed)
    sources["pump"] = pump_current * to_output
    sources["R1"] = resistor * to_output
    sources["R3"] = control_noise(frequency, kvco, r3_noise(frequency, corner.temp, filter), closed)
    total = sum(sources.values())
    jitter = {name: integrated_jitter(frequency, psd, output_hz) * 1e12 for name, psd in sources.items()}
    free_bias = sum(carrier * control_noise(frequency, gains[node], density_on(frequency, spectra[node]), 0.0)
                    for node in BIAS_NODES)
    cells, qmax, pump_frequency, pump_psd = measured["cells"], measured["qmax"], *measured["pump"]

    def dbc(psd):
        return 10 * np.log10(psd / 2)

    return {"rj_ps": integrated_jitter(frequency, total, output_hz) * 1e12,
            "rj_by_source_ps": jitter,
            "frequency_hz": frequency,
            "phase_noise_dbc": {**{name: dbc(psd) for name, psd in sources.items()}, "total": dbc(total),
                                "ring devices, free running": 10 * np.log10(free_ring)},
            "ring_l_1mhz_dbc": float(10 * np.log10(ring_phase_noise([1e6], isf, nodes)[0][0] * carrier)),
            "ring_l_12p5mhz_dbc": float(10 * np.log10(ring_phase_noise([12.5e6], isf, nodes)[0][0] * carrier)),
            "ring_frequency_hz": 1 / measured["period"],
            "bias_gain_hz_per_v": gains,
            "bias_l_1mhz_dbc": float(10 * np.log10(np.interp(1e6, frequency, free_bias) / 2)),
            "bias_nv_1mhz": {node: float(np.sqrt(density_on([1e6], spectra[node])[0])) * 1e9 for node in spectra},
            "isf_rms": float(np.sqrt(np.mean(curve ** 2))),
            "isf_dc": float(np.mean(curve)),
            "isf_max": float(np.max(np.abs(curve))),
            "isf_points": (measured["phases"], measured["gamma"]),
            "qmax_fc": {node: value * 1e15 for node, value in qmax.items()},
            "capacitance_ff": {node: float(np.mean(cells[node]["capacitance"])) * 1e15 for node in NOISE_NODES},
            "white_a2_per_hz": {node: float(np.mean(cells[node]["white"])) for node in NOISE_NODES},
            "flicker_corner_hz": {node: float(np.mean(cells[node]["flicker"]) / np.mean(cells[node]["white"]))
                                  for node in NOISE_NODES},
            "ring_parts": ring_parts,
            "icp_a": icp,
            "pump_on_time_s": reset_s,
            "pump_a2_per_hz_1mhz": float(np.interp(1e6, pump_frequency, pump_psd))}


# STANDALONE ESTIMATE

STANDALONE_RATIO = 18


def lock_and_gain(corner, target_hz):
    """Band, vtune and tuning gain (Hz/V) for target_hz on the settled ring.

    Successive approximation at the window's middle leaves the target in the chosen
    band's fast half or the next band's slow half, and one stepped run reads that half.
    """
    middle = corner.vdd / 2
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band + bit
        if tuning_curves(corner, [trial], [middle], "jitter_search", workers=1)[trial][0] <= target_hz:
            band = trial

    fast = [WINDOW_MARGIN, TAP_MARGIN, (TAP_MARGIN + middle) / 2, middle]
    slow = [middle, (middle + corner.vdd - TAP_MARGIN) / 2, corner.vdd - TAP_MARGIN, corner.vdd - WINDOW_MARGIN]
    for candidate, label, vtunes in ((band, "fast", fast), (band, "slow", slow), (band + 1, "slow", slow)):
        if candidate >= BANDS:
            continue
        frequency = tuning_curves(corner, [candidate], vtunes, f"jitter_{label}", workers=1)[candidate]
        if frequency.min() <= target_hz <= frequency.max():
            vtune = interpolate_vtune(vtunes, frequency, target_hz)
            index = int(np.clip(np.searchsorted(vtunes, vtune), 1, len(vtunes) - 1))
            gain = (frequency[index] - frequency[index - 1]) / (vtunes[index] - vtunes[index - 1])
            return candidate, vtune, gain
    raise SimulationError(f"no band holds {target_hz / 1e9:.3f} GHz at {corner.name}")


def commit_label():
    """Short commit of the tree the run came from, marked where it has local changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {commit}" + (" with local changes" if changed else "")


def plot_title(corner, bench, result, ratio, band):
    return (f"{bench} bench, {corner.name}, {commit_label()}, N = {ratio}, band {band}: "
            f"rj {result['rj_ps']:.2f} ps rms, 10 kHz to 100 MHz\n"
            "estimate from the schematic by .noise and the ring's impulse sensitivity")


def plot_phase_noise(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, values in result["phase_noise_dbc"].items():
        style = {"total": dict(color="black", linewidth=2),
                 "ring devices, free running": dict(color="0.5", linestyle="--")}
        share = result.get("rj_by_source_ps", {}).get(name)
        label = name if share is None else f"{name}, {share:.2f} ps"
        axes.semilogx(result["frequency_hz"], values, label=label, **style.get(name, {}))
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_ylim(-160, -40)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def standalone(corner):
    """The estimate at N = 18 with the corner's filter, the ring's own gain and the pump
    at PUMP_CODE."""
    ratio = STANDALONE_RATIO
    band, vtune, gain = lock_and_gain(corner, ratio * REFERENCE_HZ)
    filter = fits.corner_filter(corner)
    reset_s = fits.detector_reset(corner)
    measured = measure_sources(corner, band, vtune, ratio)
    loop = loopeq.Loop(filter, measured["icp"], abs(gain), ratio, REFERENCE_HZ)
    result = loop_jitter(corner, measured, ratio, loopeq.open_loop(loop), reset_s, filter, abs(gain))
    result.update(band=band, vtune_v=vtune, kvco_hz_per_v=gain, crossover_hz=loopeq.crossover(loop))
    plot_phase_noise(result, corner.folder / "phase_noise_by_source.png",
                     plot_title(corner, "jitter", result, ratio, band))
    return result
