import fcntl
import hashlib
import json
import re

import numpy as np

from model import measure
from model.sampler import sampling_edges
from model.spice import ROOT, SimulationError, prepare, run_many

WINDOW_MARGIN = 0.15
TAP_MARGIN = 0.20
# At ss the filter's third pole and the swing control leave about 0.01% by 2 ns after a step.
# The bias's start from the operating point and the swing reference's 15 ns pole drift more
# slowly, and a read at twice the dwell must move no frequency by more than DWELL_LIMIT_PCT
# (make dwell-check). A read of 1.2 ns holds two periods of every edge sequence down to
# 1.67 GHz. At 0.9 ns band 0 at tt, near 2.1 GHz, left one edge in a sequence.
START_S = 1.0e-9
SETTLE_S = 2.0e-9
READ_S = 1.2e-9
MAX_STEP_S = 4e-12
# The shared band runs also give the nominal spacing. At 4 ps the integration error on the
# edges beats with the time grid and moved a spacing by up to 0.8 deg at ff.
BAND_STEP_S = 2.5e-12
# One run folder at a time: signoff hands each bench command one core.
WORKERS = 1
BANDS = 16


# STEPPED TUNING RUNS

def window_points(vdd):
    """The window's ends, the ladder's end taps, and the quarter points between them."""
    low, high = TAP_MARGIN, vdd - TAP_MARGIN
    middle = vdd / 2
    return [WINDOW_MARGIN, low, (low + middle) / 2, middle, (middle + high) / 2, high, vdd - WINDOW_MARGIN]


def stimulus(vdd, vtunes, start=START_S, dwell=SETTLE_S + READ_S):
    """A vctrl source hung from vdd that holds each value for one dwell, with 20 ps steps."""
    points = [(0.0, vtunes[0])]
    for index in range(1, len(vtunes)):
        begin = start + index * dwell
        points += [(begin - 20e-12, vtunes[index - 1]), (begin, vtunes[index])]
    pairs = " ".join(f"{time:.4e} {vdd - value:.5f}" for time, value in points)
    return f"Vctrl vdd vctrl pwl({pairs})\n"


def step_windows(count, start=START_S, dwell=SETTLE_S + READ_S, settle=SETTLE_S):
    return [(start + index * dwell + settle, start + (index + 1) * dwell) for index in range(count)]


def stop_time(count, dwell=SETTLE_S + READ_S):
    """At least 50 ps after the last read window, on a whole 0.1 ns. ngspice stopped with
    a time step too small exactly at 10.55 ns, and ran through to 10.6 ns."""
    last = step_windows(count, dwell=dwell)[-1][1] + 0.05e-9
    return float(np.ceil(last / 0.1e-9 - 1e-6)) * 0.1e-9


def tuning_job(corner, band, vtunes, tag, dv=0.0, dwell=SETTLE_S + READ_S, max_step=MAX_STEP_S):
    folder = prepare(corner, tag)
    (folder / "stimulus.spice").write_text(stimulus(corner.vdd, vtunes, dwell=dwell))
    stop = stop_time(len(vtunes), dwell)
    settings = {"band": band, "dv": f"{dv:.4f}", "tstop": f"{stop:.4e}", "maxstep": f"{max_step:.2e}"}
    return folder, "bench/vco.sp", settings


PHASES = ("clk0", "clk90", "clk180", "clk270")


def read_frequency(sequences, start, stop):
    """Frequency from a least-squares period common to every edge sequence in [start, stop],
    each sequence with an offset of its own.

    clk0's periods alternate by about 0.02% with the divide-by-two's load, so a read from
    one sequence's first and last edges alone wanders by about 0.01% in 1 ns.
    """
    if not sequences:
        raise ValueError("no edge sequence to read")
    products = squares = 0.0
    for edges in sequences:
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < 2:
            raise ValueError(f"{len(inside)} edge(s) of a sequence in [{start:g}, {stop:g}], need 2")
        index = np.arange(len(inside)) - (len(inside) - 1) / 2
        products += float(np.sum(index * (inside - inside.mean())))
        squares += float(np.sum(index * index))
    if not products > 0:
        raise ValueError(f"edges in [{start:g}, {stop:g}] are not in time order")
    return squares / products


def read_steps(folder, vdd, count, dwell=SETTLE_S + READ_S, settle=SETTLE_S, levels=None):
    """The ring's frequency from the rising and falling edges of all four phases, cell 2's
    single-ended swing and the worst spacing error of the four phases, in each step's read
    window. The spacing is read on the falling edges at the switches' turn-off levels where
    they are given, and on the rising edges at vdd/2 otherwise."""
    data = measure.read_wrdata(folder / "ring.txt", [f"v({phase})" for phase in PHASES] + ["v(xvco.ring2p)"])
    sequences = [measure.crossings(data["time"], data[f"v({phase})"], vdd / 2, edge)
                 for phase in PHASES for edge in ("rise", "fall")]
    if levels is None:
        edges = [measure.crossings(data["time"], data[f"v({phase})"], vdd / 2, "rise") for phase in PHASES]
    else:
        edges = sampling_edges(data, levels)
    frequencies, swings, spacings = [], [], []
    for start, stop in step_windows(count, dwell=dwell, settle=settle):
        frequencies.append(read_frequency(sequences, start, stop))
        inside = (data["time"] >= start) & (data["time"] <= stop)
        swings.append(np.ptp(data["v(xvco.ring2p)"][inside]))
        spacings.append(measure.worst_error(measure.spacing_errors(edges, start, stop)))
    return np.array(frequencies), np.array(swings), np.array(spacings)


def tuning_runs(corner, bands, vtunes, label="curve", workers=WORKERS, dwell=SETTLE_S + READ_S, settle=SETTLE_S,
                levels=None, max_step=MAX_STEP_S):
    """Frequency and swing against vtune for each band, one stepped run a band, and the
    spacings at the switches' turn-off levels where they are given."""
    jobs = [tuning_job(corner, band, vtunes, f"{label}_b{band}", dwell=dwell, max_step=max_step) for band in bands]
    run_many(jobs, workers)
    return {band: read_steps(job[0], corner.vdd, len(vtunes), dwell, settle, levels) for band, job in zip(bands, jobs)}


def tuning_curves(corner, bands, vtunes, label="curve", workers=WORKERS, dwell=SETTLE_S + READ_S, settle=SETTLE_S):
    runs = tuning_runs(corner, bands, vtunes, label, workers, dwell, settle)
    return {band: steps[0] for band, steps in runs.items()}


# SHARED TUNING RUNS
# The vco bench runs every band at the window points, and the model, loop, quadrature and
# supply benches read the bands they need, all on the same deck at the same corner. Each
# band is run once a signoff run by whichever bench takes it first. A bench first runs the
# bands that no other holds and then waits for the rest, so benches that start together
# share the runs out between them.

def shared_tuning_runs(corner, bands, vtunes, label, dwell=SETTLE_S + READ_S, settle=SETTLE_S, run=None,
                       max_step=MAX_STEP_S):
    """tuning_runs, one band at a time, through a store in the run's spec folder."""
    run = run or (lambda band: tuning_runs(corner, [band], vtunes, label, 1, dwell, settle, max_step=max_step)[band])
    store = corner.folder.parent.parent / "tuning_runs"
    store.mkdir(parents=True, exist_ok=True)
    key = deck_key(corner.header.read_text(), corner.netlist.read_text())
    key += json.dumps([[round(value, 9) for value in vtunes], dwell, settle, max_step])
    result, waiting = {}, []
    for band in bands:
        if not take_band(store, corner, band, key, run, label, result, fcntl.LOCK_EX | fcntl.LOCK_NB):
            waiting.append(band)
    for band in waiting:
        take_band(store, corner, band, key, run, label, result, fcntl.LOCK_EX)
    return {band: result[band] for band in bands}


def take_band(store, corner, band, key, run, label, result, mode):
    """Read the band's stored run, or run it; False where another bench holds it."""
    # A row run at one corner with its temperature or supply moved has its own folder and store names.
    name = f"{corner.folder.name}_b{band}"
    with open(store / f"{name}.lock", "w") as guard:
        try:
            fcntl.flock(guard, mode)
        except BlockingIOError:
            return False
        path = store / f"{name}.json"
        saved = json.loads(path.read_text()) if path.is_file() else {}
        if saved.get("key") == key:
            print(f"note: band {band} at {corner.name} is the run in {saved['runs']}", flush=True)
            result[band] = tuple(np.array(values, dtype=float) for values in saved["steps"])
            return True
        steps = run(band)
        path.write_text(json.dumps({"key": key, "steps": [list(map(float, values)) for values in steps],
                                    "runs": str(corner.folder / f"{label}_b{band}")}) + "\n")
        result[band] = steps
        return True


# SETTLED DWELL

DWELL_BANDS = (0, 8, 15)
DWELL_LIMIT_PCT = 0.05


def dwell_move_pct(short, long):
    """Largest frequency move from a read at the dwell to a read at twice it, in percent,
    with the band and the point where it lies."""
    if not short or sorted(short) != sorted(long):
        raise ValueError(f"bands differ between the two dwells: {sorted(short)} and {sorted(long)}")
    worst = (-1.0, None, None)
    for band in sorted(short):
        first, second = np.asarray(short[band], dtype=float), np.asarray(long[band], dtype=float)
        if first.size == 0 or first.shape != second.shape:
            raise ValueError(f"band {band}: {first.size} and {second.size} points")
        if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second)) and np.all(first > 0) and np.all(second > 0)):
            raise ValueError(f"band {band}: a frequency is missing or not positive")
        moves = np.abs(second / first - 1) * 100
        index = int(np.argmax(moves))
        if moves[index] > worst[0]:
            worst = (float(moves[index]), band, index)
    return worst


def dwell_check(corner, bands=DWELL_BANDS, workers=WORKERS):
    """Curves of a few bands at the dwell and at twice it, each read in the last READ_S."""
    vtunes = window_points(corner.vdd)
    dwell = SETTLE_S + READ_S
    short = tuning_curves(corner, bands, vtunes, "dwell", workers)
    long = tuning_curves(corner, bands, vtunes, "dwell_double", workers, 2 * dwell, 2 * dwell - READ_S)
    return vtunes, short, long


# FIGURES OF THE BAND PLAN

def band_range(frequency):
    """Highest and lowest frequency of a curve taken from the window's low end to its high end."""
    return frequency[0], frequency[-1]


def overlap_pct(lower, upper):
    """Overlap of the next band with this one, as a share of this band's range."""
    top, bottom = band_range(lower)
    next_bottom = band_range(upper)[1]
    if top <= bottom:
        raise ValueError("band range is empty or reversed")
    return (top - next_bottom) / (top - bottom) * 100


def tuning_gains(vtunes, frequency):
    return np.diff(frequency) / np.diff(vtunes)


def flatness_pct(vtunes, frequency, vdd):
    """Largest departure of a segment's gain from the average gain over its half of the
    window between the end taps, as a share of that average."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    worst = 0.0
    for low, high in ((TAP_MARGIN, vdd / 2), (vdd / 2, vdd - TAP_MARGIN)):
        inside = (vtunes >= low - 1e-9) & (vtunes <= high + 1e-9)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"fewer than 3 points in [{low:.3f}, {high:.3f}] V")
        points, values = vtunes[inside], frequency[inside]
        average = (values[-1] - values[0]) / (points[-1] - points[0])
        if average == 0:
            raise ValueError("zero tuning gain over a half window")
        gains = tuning_gains(points, values)
        worst = max(worst, float(np.max(np.abs(gains / average - 1))) * 100)
    return worst


def centring_pct(curves, target):
    """How far inside its best band a target lies, as a share of that band's range from
    the nearer end; 50 is the middle, 0 an end, negative outside every band."""
    best = -np.inf
    for frequency in curves.values():
        top, bottom = band_range(frequency)
        best = max(best, min(top - target, target - bottom) / (top - bottom) * 100)
    return best


# LOCK POINT

def interpolate_vtune(vtunes, frequency, target):
    order = np.argsort(frequency)
    return float(np.interp(target, np.asarray(frequency)[order], np.asarray(vtunes)[order]))


def lock_point(corner, target, label="lock", dwell=SETTLE_S + READ_S):
    """Band and vtune that give target on a settled ring, and the band's curve.

    Successive approximation on the band at the window's middle, read from the shared
    tuning runs, then the band that holds the target nearest its middle of the chosen band
    and its neighbours. vtune is interpolated on that band's curve, then read once more.
    Only the bands that the search reads are waited for, so the loop bench goes on while
    the vco bench runs the rest.
    """
    vtunes = window_points(corner.vdd)
    middle = int(np.argmin(np.abs(np.asarray(vtunes) - corner.vdd / 2)))

    def curves(bands):
        runs = shared_tuning_runs(corner, bands, vtunes, "band", dwell, max_step=BAND_STEP_S)
        return {band: steps[0] for band, steps in runs.items()}

    band = 0
    for bit in (8, 4, 2, 1):
        trial = band + bit
        if curves([trial])[trial][middle] <= target:
            band = trial
    candidates = [b for b in (band - 1, band, band + 1) if 0 <= b < BANDS]
    return checked_point(corner, target, vtunes, curves(candidates), label, dwell, BAND_STEP_S)


def checked_point(corner, target, vtunes, curves, label, dwell, step=MAX_STEP_S):
    best, best_margin = None, -np.inf
    for candidate, frequency in curves.items():
        top, bottom = band_range(frequency)
        margin = min(top - target, target - bottom) / (top - bottom)
        if margin > best_margin:
            best, best_margin = candidate, margin
    if best_margin <= 0:
        raise SimulationError(f"no band holds {target / 1e9:.3f} GHz at {corner.name}")
    vtune = interpolate_vtune(vtunes, curves[best], target)

    # A second read at the interpolated point takes out the curve's bend.
    folder, deck, settings = tuning_job(corner, best, [vtune], f"{label}_check_b{best}", dwell=dwell, max_step=step)
    run_many([(folder, deck, settings)], 1)
    measured = read_steps(folder, corner.vdd, 1, dwell)[0][0]
    index = int(np.clip(np.searchsorted(vtunes, vtune), 1, len(vtunes) - 1))
    gain = (curves[best][index] - curves[best][index - 1]) / (vtunes[index] - vtunes[index - 1])
    vtune += (target - measured) / gain
    return best, float(vtune), dict(zip(vtunes, curves[best]))


def search_lock_point(corner, target, label="lock", workers=WORKERS, dwell=SETTLE_S + READ_S):
    """Band and vtune that give target on a settled ring.

    Successive approximation on the band at the window's middle, then the curves of
    the chosen band and its neighbours at the taps, keeping the band that holds the
    target nearest its middle. The band below the search's is kept too: the supply bench
    at tt chose band 6 for 4.0 GHz where the search ended on band 7, because the window's
    middle is not the middle of a band's frequency range.
    """
    middle = corner.vdd / 2
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band + bit
        folder, deck, settings = tuning_job(corner, trial, [middle], f"{label}_search_b{trial}", dwell=dwell)
        run_many([(folder, deck, settings)], 1)
        if read_steps(folder, corner.vdd, 1, dwell)[0][0] <= target:
            band = trial

    taps = [WINDOW_MARGIN, TAP_MARGIN, middle, corner.vdd - TAP_MARGIN, corner.vdd - WINDOW_MARGIN]
    candidates = [b for b in (band - 1, band, band + 1) if 0 <= b < BANDS]
    curves = tuning_curves(corner, candidates, taps, f"{label}_taps", workers, dwell)
    return checked_point(corner, target, taps, curves, label, dwell)


# SHARED LOCK POINTS
# The quadrature and supply benches both need 4.0 and 5.0 GHz at each corner from the
# same tuning deck, so the first to ask runs the search and the other reads its result.
# The store sits in the run's spec folder, which signoff empties at the start of a run,
# and a result counts only for the same corner header and the same subcircuits.

LOCK_CELLS = ("bias", "vco_cell", "vco_cell_half", "vco_swing", "cml2cmos", "div2")


def deck_key(header_text, netlist_text, cells=LOCK_CELLS):
    """A digest of the corner header, each cell subcircuit that the tuning deck holds, the
    ring's level and the deck."""
    digest = hashlib.sha256(header_text.encode())
    for cell in cells:
        match = re.search(rf"^\s*\.subckt\s+{cell}\b.*?^\s*\.ends\b", netlist_text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SimulationError(f"no subcircuit {cell} in the netlist")
        digest.update(match.group(0).encode())
    for level in ("ip/vco.sp", "bench/vco.sp"):
        digest.update((ROOT / level).read_bytes())
    return digest.hexdigest()


def shared_lock_point(corner, target, label, search=None):
    """lock_point, run once a corner and target for every bench of one signoff run."""
    if search is None:
        # Help with the band runs first, rather than wait while another bench holds the
        # lock point and runs them alone.
        shared_tuning_runs(corner, range(BANDS), window_points(corner.vdd), "band", max_step=BAND_STEP_S)
        search = lock_point
    store = corner.folder.parent.parent / "lock_points"
    store.mkdir(parents=True, exist_ok=True)
    name = f"{corner.folder.name}_{target / 1e9:.4f}ghz"
    key = deck_key(corner.header.read_text(), corner.netlist.read_text())
    with open(store / f"{name}.lock", "w") as guard:
        fcntl.flock(guard, fcntl.LOCK_EX)
        path = store / f"{name}.json"
        if path.is_file():
            saved = json.loads(path.read_text())
            if saved.get("key") == key:
                print(f"note: the lock point of {target / 1e9:g} GHz at {corner.name} is the one that "
                      f"{saved['runs']} ran", flush=True)
                return saved["band"], saved["vtune"], {float(tap): f for tap, f in saved["taps"]}
        band, vtune, taps = search(corner, target, label)
        path.write_text(json.dumps({"key": key, "band": band, "vtune": vtune,
                                    "taps": [[tap, f] for tap, f in taps.items()],
                                    "runs": str(corner.folder)}) + "\n")
        return band, vtune, taps


# SUPPLY AT DC

SUPPLY_STEP_V = 0.010
SUPPLY_BANDS = (0, 8, 15)


def supply_sensitivity(corner):
    """Fractional frequency change per volt of vdd, vtune held from vdd as the filter holds it."""
    points = [WINDOW_MARGIN, corner.vdd / 2, corner.vdd - WINDOW_MARGIN]
    steps = (-SUPPLY_STEP_V, SUPPLY_STEP_V)
    cases = [(band, step) for band in SUPPLY_BANDS for step in steps]
    jobs = [tuning_job(corner, band, points, f"supply_b{band}_{step * 1e3:+.0f}mV", step) for band, step in cases]
    run_many(jobs, WORKERS)
    frequency = {case: read_steps(job[0], corner.vdd, len(points))[0] for case, job in zip(cases, jobs)}

    result = {}
    for band in SUPPLY_BANDS:
        low, high = (frequency[(band, step)] for step in steps)
        middle = (low + high) / 2
        for name, index in (("low", 0), ("middle", 1), ("high", 2)):
            result[f"f_b{band}_{name}_ghz"] = middle[index] / 1e9
            result[f"s_b{band}_{name}_per_v"] = (high[index] - low[index]) / (middle[index] * 2 * SUPPLY_STEP_V)
    return result
