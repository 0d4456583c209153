from pathlib import Path

import numpy as np


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of the requested vectors and 'time', each a numpy array.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")

    header = lines[0][1].split()
    if header[0] != "time":
        raise ValueError(f"{path}: first column is '{header[0]}', expected 'time'")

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
        raise ValueError(f"{path}: time is not strictly increasing")

    columns = {name: index for index, name in enumerate(header)}
    result = {"time": time}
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


def window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def edge_frequency(edges, start, stop):
    """Mean frequency of the edges lying in [start, stop]."""
    inside = window(edges, start, stop)
    if len(inside) < 2:
        raise ValueError(f"{len(inside)} edge(s) in [{start:g}, {stop:g}], need 2")
    return (len(inside) - 1) / (inside[-1] - inside[0])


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


# SUPPLY SENSITIVITY

def fractional_sensitivity(low, high, step):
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
