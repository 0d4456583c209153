import re
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


@dataclass(frozen=True)
class Filter:
    r1: float  # ohm
    c1: float  # F
    c2: float  # F
    r3: float  # ohm
    c3: float  # F

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"filter {name} must be positive, got {value}")


@dataclass(frozen=True)
class PulseCharge:
    """Charge into vctrl against the reference's lead at the detector, measured."""
    leads: tuple  # s, increasing
    charges: tuple  # C

    def __post_init__(self):
        leads = np.asarray(self.leads, dtype=float)
        charges = np.asarray(self.charges, dtype=float)
        if leads.size < 2 or leads.shape != charges.shape:
            raise ValueError(f"{leads.size} leads and {charges.size} charges")
        if not (np.all(np.isfinite(leads)) and np.all(np.isfinite(charges)) and np.all(np.diff(leads) > 0)):
            raise ValueError("the leads must be finite and increasing, and the charges finite")

    def __call__(self, lead):
        """Linear between the measured leads, and on the end slopes beyond them."""
        leads = np.asarray(self.leads, dtype=float)
        charges = np.asarray(self.charges, dtype=float)
        if lead < leads[0]:
            return charges[0] + (lead - leads[0]) * (charges[1] - charges[0]) / (leads[1] - leads[0])
        if lead > leads[-1]:
            return charges[-1] + (lead - leads[-1]) * (charges[-1] - charges[-2]) / (leads[-1] - leads[-2])
        return float(np.interp(lead, leads, charges))


@dataclass(frozen=True)
class Start:
    """The run at its first reference edge: the ring's frequency over the target, less one,
    and each filter node less the lock voltage."""
    frequency_error: float = 0.0
    zero_v: float = 0.0
    vctrl_v: float = 0.0
    vtune_v: float = 0.0


@dataclass(frozen=True)
class Loop:
    filter: Filter
    icp: float  # A
    kvco: float  # Hz/V, magnitude
    ratio: int
    fref: float  # Hz
    tuning_pole_hz: float = np.inf  # the ring's own response to vtune
    pump: "PulseCharge | None" = None  # measured charge of a pulse, Icp t if None

    def __post_init__(self):
        for name in ("icp", "kvco", "fref"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, got {value}")
        if not self.tuning_pole_hz > 0:
            raise ValueError(f"the tuning pole must be positive, got {self.tuning_pole_hz}")
        if self.ratio < 1:
            raise ValueError(f"divider ratio must be at least 1, got {self.ratio}")

    @property
    def period(self):
        return 1 / self.fref


# FILTER

def impedance(filter, s):
    """Impedance at vctrl: R1 + 1/sC1, C2 and R3 + 1/sC3 in parallel, all to vdd."""
    s = np.asarray(s, dtype=complex)
    admittance = (1 / (filter.r1 + 1 / (s * filter.c1)) + s * filter.c2
                  + 1 / (filter.r3 + 1 / (s * filter.c3)))
    return 1 / admittance


def transimpedance(filter, s):
    """vtune per unit pump current: the impedance, then the R3-C3 pole."""
    s = np.asarray(s, dtype=complex)
    return impedance(filter, s) / (1 + s * filter.r3 * filter.c3)


# CONTINUOUS OPEN LOOP

def open_loop_s(loop, f_hz):
    """Open-loop gain in the continuous approximation: a mean pump current of Icp
    times the phase error in cycles, and a ring that integrates Kvco * vtune."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return loop.icp * transimpedance(loop.filter, s) * loop.kvco / (loop.ratio * s)


# SAMPLED OPEN LOOP
# Impulse-invariant form: each reference edge puts a charge Icp * e on the filter, where e
# is that edge's timing error, and the divider's timing moves by the response to it at
# the following edges. This is exact while the pump pulse is short beside Tref.

def state_space(loop):
    """Divider edge advance, in seconds, after a unit charge pulse of Icp * 1 s.

    States: v1 on C1, v2 on C2 (vctrl), v3 on C3 (vtune), then the ring's tuning input
    where the ring has a tuning pole, and p the divider phase in seconds of reference
    time. The voltages are taken against vdd's direction, because a lead sinks the pump's
    current and the ring speeds up as vtune falls. The charge enters vctrl.
    """
    filter = loop.filter
    gain = loop.kvco * loop.period / loop.ratio  # seconds of divider timing per volt-second
    a = np.array([
        [-1 / (filter.r1 * filter.c1), 1 / (filter.r1 * filter.c1), 0, 0],
        [1 / (filter.r1 * filter.c2), -1 / (filter.r1 * filter.c2) - 1 / (filter.r3 * filter.c2),
         1 / (filter.r3 * filter.c2), 0],
        [0, 1 / (filter.r3 * filter.c3), -1 / (filter.r3 * filter.c3), 0],
        [0, 0, gain, 0],
    ])
    if np.isfinite(loop.tuning_pole_hz):
        pole = 2 * np.pi * loop.tuning_pole_hz
        a = np.insert(np.insert(a, 3, 0.0, axis=0), 3, 0.0, axis=1)
        a[3, 2], a[3, 3] = pole, -pole
        a[4, 2], a[4, 3] = 0.0, gain
    b = np.zeros(len(a))
    b[1] = loop.icp / filter.c2
    c = np.zeros(len(a))
    c[-1] = 1.0
    return a, b, c


def sampled(loop):
    a, b, c = state_space(loop)
    return expm(a * loop.period), b, c


def open_loop_z(loop, f_hz):
    """G(z) = sum over n >= 1 of a(nT) z^-n = C Ad (zI - Ad)^-1 B at z = exp(j 2 pi f T)."""
    ad, b, c = sampled(loop)
    f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
    identity = np.eye(len(b))
    gains = []
    for f in f_hz:
        z = np.exp(2j * np.pi * f * loop.period)
        gains.append(c @ ad @ np.linalg.solve(z * identity - ad, b))
    gains = np.array(gains)
    return gains if gains.size > 1 else gains[0]


def open_loop(loop):
    """The sampled open-loop gain as a callable of frequency in Hz."""
    return lambda f_hz: open_loop_z(loop, f_hz)


# CROSSOVER AND MARGIN

def crossover(loop, gain=None):
    """Unity-gain frequency of the open loop, searched below half the reference."""
    gain = gain or open_loop(loop)
    grid = np.geomspace(loop.fref * 1e-5, loop.fref * 0.499, 400)
    magnitude = np.abs(gain(grid))
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or below.size == 0:
        raise ValueError("the open-loop gain does not cross unity below fref/2")
    index = below[0]
    return brentq(lambda f: np.log(np.abs(gain(f))), grid[index - 1], grid[index], xtol=1e-3)


def phase_margin(loop, gain=None):
    """180 degrees plus the open-loop phase at crossover, sampling lag included."""
    gain = gain or open_loop(loop)
    fc = crossover(loop, gain)
    angle = np.degrees(np.angle(gain(fc)))
    return fc, angle + 180 if angle <= 0 else angle - 180


# STEP RESPONSE

def initial_state(loop, start):
    """The model's state from the run's filter at its first edge; the ring's tuning input
    starts settled on vtune."""
    state = -np.array([start.zero_v, start.vctrl_v, start.vtune_v], dtype=float)
    tail = [state[2], 0.0] if np.isfinite(loop.tuning_pole_hz) else [0.0]
    return np.concatenate([state, tail])


def step_errors(loop, first_error, cycles, start=None):
    """Phase error at each reference edge after a reference phase step: e0 is the step,
    then e[k] = e0 - sum over j < k of a((k - j) T) e[j] while the pump gives Icp t.

    A measured pulse charge replaces Icp t, and a start puts the run's filter state and
    the ring's frequency error in; its frequency error advances the divider by that
    fraction of a reference period every cycle."""
    if cycles < 1:
        raise ValueError("need at least one cycle")
    start = start or Start()
    ad, b, c = sampled(loop)
    unit = b / loop.icp  # per coulomb sunk from vctrl
    state = initial_state(loop, start)
    drift = start.frequency_error * loop.period
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = first_error - c @ state - k * drift
        sunk = loop.icp * errors[k] if loop.pump is None else -loop.pump(errors[k])
        state = ad @ (state + unit * sunk)
    return errors


def settling_cycle(errors, limit):
    """First cycle after which every error stays within limit; None if the last is outside."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no errors, or a NaN among them")
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1)


# REFERENCE SPUR

def ripple_amplitude(filter, charge, fref):
    """vtune amplitude at fref from a charge pulse each reference cycle, whose
    fundamental current is 2 Q fref."""
    return abs(2 * charge * fref * transimpedance(filter, 2j * np.pi * fref))


def spur_dbc(kvco, vtune_amplitude, fref):
    """Narrowband FM: each sideband is half the index Kvco * Vtune / fref."""
    if kvco <= 0 or fref <= 0:
        raise ValueError("kvco and fref must be positive")
    if vtune_amplitude <= 0:
        raise ValueError("the ripple must be positive to give a spur in dBc")
    return 20 * np.log10(kvco * vtune_amplitude / (2 * fref))


# FILTER FROM THE NETLIST

FILTER_LINE = re.compile(r"^\s*([RC]\w*)\s+(\S+)\s+(\S+)\s+\{\s*([0-9.eE+-]+)\s*([a-zA-Z]*)\s*\*\s*([rc]scale)\s*\}",
                         re.MULTILINE)
SUFFIX = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def filter_from_netlist(text, rscale, cscale):
    """R1, C1, C2, R3 and C3 of the filter subcircuit, scaled as the corner scales them."""
    match = re.search(r"^\s*\.subckt\s+filter\b.*?^\s*\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError("no filter subcircuit in the netlist")
    values = {}
    for name, _, _, number, suffix, scale in FILTER_LINE.findall(match.group(0)):
        if suffix.lower() not in SUFFIX:
            raise ValueError(f"filter {name}: unknown unit suffix '{suffix}'")
        factor = rscale if scale == "rscale" else cscale
        values[name.upper()] = float(number) * SUFFIX[suffix.lower()] * factor
    missing = [name for name in ("R1", "C1", "C2", "R3", "C3") if name not in values]
    if missing:
        raise ValueError(f"filter subcircuit has no {', '.join(missing)}")
    return Filter(values["R1"], values["C1"], values["C2"], values["R3"], values["C3"])
