from dataclasses import dataclass
from pathlib import Path

import numpy as np


# WAVEFORM FILES

def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of the requested vectors and the scale ('time' unless named), each
    a numpy array.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")

    header = lines[0][1].split()
    if header[0] != scale:
        raise ValueError(f"{path}: first column is '{header[0]}', expected '{scale}'")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(header):
            raise ValueError(f"{path}:{number}: cannot parse '{line.strip()}'")
        rows.append(values)
    table = np.array(rows)

    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: {scale} is not strictly increasing")

    columns = {name: index for index, name in enumerate(header)}
    result = {scale: time}
    for name in names:
        if name not in columns:
            raise ValueError(f"{path}: no vector '{name}' (has {' '.join(header[1:])})")
        result[name] = table[:, columns[name]]
    return result


# EDGES

def crossings(time, signal, level, edge):
    """Times where signal crosses level on a 'rise' or 'fall' edge, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(signal, dtype=float) - level
    before, after = offset[:-1], offset[1:]
    if edge == "rise":
        found = (before < 0) & (after >= 0)
    elif edge == "fall":
        found = (before > 0) & (after <= 0)
    else:
        raise ValueError(f"unknown edge '{edge}', expected 'rise' or 'fall'")

    index = np.flatnonzero(found)
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings_cubic(time, signal, level, edge):
    """Times where signal crosses level on a 'rise' or 'fall' edge, from a cubic through the
    two points either side of each crossing. A linear read of a curved edge, as near the top
    of a clock's swing, is off by a sizeable part of the time step."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(signal, dtype=float) - level
    linear = crossings(time, signal, level, edge)
    before, after = offset[:-1], offset[1:]
    found = (before < 0) & (after >= 0) if edge == "rise" else (before > 0) & (after <= 0)
    times = []
    for index, guess in zip(np.flatnonzero(found), linear):
        if index < 1 or index + 2 >= time.size:
            times.append(guess)
            continue
        span = slice(index - 1, index + 3)
        step = time[index + 1] - time[index]
        roots = np.roots(np.polyfit((time[span] - time[index]) / step, offset[span], 3))
        inside = [root.real for root in roots if abs(root.imag) <= 1e-9 and 0 <= root.real <= 1]
        times.append(time[index] + inside[0] * step if len(inside) == 1 else guess)
    return np.array(times)


def window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def edge_frequency(edges, start, stop):
    """Mean frequency of the edges lying in [start, stop]."""
    inside = window(edges, start, stop)
    if len(inside) < 2:
        raise ValueError(f"{len(inside)} edge(s) in [{start:g}, {stop:g}], need 2")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def cycle_frequency(edges, start, stop):
    """Mean frequency over exactly [start, stop], counting the cycles at each end as the
    fraction of the period that lies inside."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if stop <= start:
        raise ValueError(f"empty window [{start:g}, {stop:g}]")
    if edges.size < 2 or edges[0] > start or edges[-1] < stop:
        raise ValueError(f"edges do not cover [{start:g}, {stop:g}]")
    count = np.interp([start, stop], edges, np.arange(edges.size))
    return (count[1] - count[0]) / (stop - start)


# PHASE AND FREQUENCY

def phase_errors(reference_edges, divider_edges, start, stop):
    """Nearest divider edge minus each reference edge in [start, stop].

    A positive error means the divider lags, so the reference leads.
    """
    reference = window(reference_edges, start, stop)
    divider = np.sort(np.asarray(divider_edges, dtype=float))
    if len(reference) == 0 or len(divider) == 0:
        raise ValueError(f"no reference and divider edge pair in [{start:g}, {stop:g}]")

    after = np.clip(np.searchsorted(divider, reference), 0, len(divider) - 1)
    before = np.clip(after - 1, 0, len(divider) - 1)
    late = divider[after] - reference
    early = divider[before] - reference
    return np.where(np.abs(early) < np.abs(late), early, late)


def largest_phase_error(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no phase errors")
    return np.max(np.abs(errors))


def frequency_error_ppm(frequency, target):
    if target == 0:
        raise ValueError("target frequency is zero")
    return (frequency - target) / target * 1e6


# AVERAGES

def average(time, values, start, stop):
    """Time average of values over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples in [{start:g}, {stop:g}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"[{start:g}, {stop:g}] lies outside the record")

    # Close the window exactly on start and stop so the span is stop - start.
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_values = np.interp(span_time, time, values)
    steps = np.diff(span_time)
    return np.sum(steps * (span_values[1:] + span_values[:-1]) / 2) / (stop - start)


def mean_power(time, supply_current, vdd, start, stop):
    """Mean of vdd * supply_current over [start, stop].

    supply_current is positive when drawn from the supply. An ngspice source
    'Vdd vdd 0' reports the opposite sign, so pass -i(vdd).
    """
    return vdd * average(time, supply_current, start, stop)


# SUPPLY RIPPLE

@dataclass
class RippleFit:
    """a + b u + c u^2 + sine sin(2 pi f t) + cosine cos(2 pi f t), where u runs from -1
    at the record's start to +1 at its stop."""

    frequency: float
    start: float
    stop: float
    trend_terms: tuple
    sine: float
    cosine: float

    @property
    def amplitude(self):
        return float(np.hypot(self.sine, self.cosine))

    @property
    def peak_to_peak(self):
        return 2 * self.amplitude

    def trend(self, time):
        scaled = (np.asarray(time, dtype=float) - (self.start + self.stop) / 2) * 2 / (self.stop - self.start)
        constant, linear, square = self.trend_terms
        return constant + linear * scaled + square * scaled ** 2

    def drift(self):
        return float(self.trend(self.stop) - self.trend(self.start))

    def level(self):
        """Mean of the trend over the record."""
        constant, _, square = self.trend_terms
        return constant + square / 3


def fit_ripple(time, values, frequency):
    """Least-squares fit of a sine of the given frequency together with a quadratic trend."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("NaN or infinite value in the record")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{time.size} point(s), or time not strictly increasing")

    # A record shorter than one period cannot tell the sine from the trend.
    periods = (time[-1] - time[0]) * frequency
    if periods < 1:
        raise ValueError(f"the record covers {periods:.2f} ripple period(s), need 1")
    if time.size < max(6, 4 * periods):
        raise ValueError(f"{time.size} points over {periods:.2f} ripple periods, need 4 a period")

    start, stop = time[0], time[-1]
    scaled = (time - (start + stop) / 2) * 2 / (stop - start)
    angle = 2 * np.pi * frequency * time
    terms = np.column_stack((np.ones_like(time), scaled, scaled ** 2, np.sin(angle), np.cos(angle)))
    coefficients = np.linalg.lstsq(terms, values, rcond=None)[0]
    return RippleFit(frequency, start, stop, tuple(coefficients[:3]), coefficients[3], coefficients[4])


def time_interval_error(edges):
    """Each edge's time less an ideal grid at the edges' mean period."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise ValueError(f"{edges.size} edge(s), need 3")
    intervals = np.diff(edges)
    typical = np.median(intervals)
    if typical <= 0:
        raise ValueError("edges are not in order")

    # A missed or doubled crossing would read as a whole period of error.
    odd = np.flatnonzero(np.abs(intervals / typical - 1) > 0.25)
    if odd.size:
        first = odd[0]
        raise ValueError(f"missing or extra edge between {edges[first]:g} and {edges[first + 1]:g}")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    return edges - (edges[0] + period * np.arange(edges.size))


def ripple_jitter(edges, frequency, start, stop):
    """Fit of the ripple component of the time-interval error of the edges in [start, stop]."""
    inside = window(edges, start, stop)
    return fit_ripple(inside, time_interval_error(inside), frequency)


def fractional_sensitivity(error_amplitude, frequency, ripple_peak):
    """Fractional frequency amplitude per volt of ripple amplitude. A frequency that moves
    by s * Vp * sin(w t) shifts the edges by s * Vp * cos(w t) / w."""
    if ripple_peak <= 0:
        raise ValueError(f"ripple amplitude {ripple_peak:g} V is not positive")
    return 2 * np.pi * frequency * error_amplitude / ripple_peak


def worst(values):
    """Name and value of the largest of named values."""
    if not values:
        raise ValueError("no values to compare")
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}")
    name = max(values, key=values.get)
    return name, values[name]
# QUADRATURE

def spacing_errors(phases, start, stop):
    """Spacing of each phase to the next, the last back to the first, less an even share
    of the period, in degrees and averaged over the first phase's periods in [start, stop].

    phases holds one kind of edge (rising or falling) of each phase in order (clk0, clk90,
    clk180, clk270).
    """
    phases = [np.sort(np.asarray(edges, dtype=float)) for edges in phases]
    if len(phases) < 2:
        raise ValueError(f"{len(phases)} phase(s), need 2 or more")
    first = phases[0]
    periods = [(begin, end) for begin, end in zip(first[:-1], first[1:]) if begin >= start and end <= stop]
    if not periods:
        raise ValueError(f"no whole period of the first phase in [{start:g}, {stop:g}]")

    shares = []
    for begin, end in periods:
        times = [begin]
        for number, edges in enumerate(phases[1:], start=1):
            inside = edges[(edges >= begin) & (edges < end)]
            if len(inside) != 1:
                raise ValueError(f"phase {number} has {len(inside)} edges in the period "
                                 f"from {begin:g}")
            times.append(inside[0])
        times.append(end)
        shares.append(np.diff(times) / (end - begin))
    return np.mean(shares, axis=0) * 360 - 360 / len(phases)


def duty_cycle(rises, falls, start, stop):
    """Share of the period that a clock spends high, averaged over its whole periods from
    rise to rise in [start, stop]."""
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    periods = [(begin, end) for begin, end in zip(rises[:-1], rises[1:]) if begin >= start and end <= stop]
    if not periods:
        raise ValueError(f"no whole period in [{start:g}, {stop:g}]")
    shares = []
    for begin, end in periods:
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges in the period from {begin:g}")
        shares.append((inside[0] - begin) / (end - begin))
    return float(np.mean(shares))


def turn_off_level(gate, conductance):
    """Gate voltage where a switch's channel turns off: the tangent to its conductance at
    the steepest point, extrapolated to zero conductance."""
    gate = np.asarray(gate, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if gate.shape != conductance.shape or gate.size < 5:
        raise ValueError("gate and conductance differ in shape or hold under 5 points")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(conductance))):
        raise ValueError("NaN or infinite value in the sweep")
    if np.any(np.diff(gate) <= 0):
        raise ValueError("gate sweep is not strictly increasing")
    slope = np.gradient(conductance, gate)
    steepest = int(np.argmax(slope))

    # A slope still rising at the sweep's end has no tangent point inside it.
    if slope[steepest] <= 0 or steepest in (0, gate.size - 1):
        raise ValueError("the conductance has no steepest point inside the sweep")
    level = gate[steepest] - conductance[steepest] / slope[steepest]
    if not gate[0] < level < gate[steepest]:
        raise ValueError(f"turn-off level {level:g} V lies outside the sweep")
    return float(level)


def worst_error(errors):
    """Largest magnitude among errors of either sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("NaN or infinite error")
    return float(np.max(np.abs(errors)))


# SUPPLY STEPS

def step_sensitivity(low, high, step):
    """Fractional frequency change per volt, from the frequencies at the supply less and
    plus step."""
    if step <= 0:
        raise ValueError(f"supply step {step:g} V must be positive")
    if low <= 0 or high <= 0:
        raise ValueError(f"frequencies {low:g} and {high:g} must be positive")
    return (high - low) / ((high + low) / 2) / (2 * step)


def frequency_modulation(edges, start, stop, tone):
    """Mean frequency and the fractional frequency deviation at tone, from the edges in
    [start, stop].

    The edge count is fitted as a cubic in time, a quadratic trend in frequency, plus a
    sine and a cosine at tone. Returns (frequency, in_phase, quadrature), where in_phase
    is the deviation's amplitude in phase with sin(2 pi tone t) and quadrature the one
    with cos(2 pi tone t).
    """
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)):
        raise ValueError("NaN or infinite edge time")
    if (stop - start) * tone < 2:
        raise ValueError(f"[{start:g}, {stop:g}] holds under two periods of {tone:g} Hz")
    inside = window(edges, start, stop)
    if len(inside) < 16:
        raise ValueError(f"{len(inside)} edge(s) in [{start:g}, {stop:g}], need 16")

    # Centred, scaled time keeps the polynomial columns well conditioned.
    half = (stop - start) / 2
    scaled = (inside - (start + half)) / half
    omega = 2 * np.pi * tone
    columns = [scaled ** power for power in range(4)]
    columns += [np.sin(omega * inside), np.cos(omega * inside)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), np.arange(len(inside)), rcond=None)

    frequency = fit[1] / half
    return frequency, -fit[5] * omega / frequency, fit[4] * omega / frequency
