import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BANDS = 16
POINTS = 7
RATIOS = {0: 8, 1: 9, 2: 10}  # nsel to divide-by-two edges a divider edge
FILTER_KEYS = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")
NUMBER_KEYS = ("temp_c", "vdd_v", "fref_hz", "icp_unit_a", "icp_fixed_codes", "pump_delivery", "pfd_reset_s",
               "wide_threshold_s", "divider_delay_s", "bias_settle_s", "pump_settle_s", "preset_tau_s")


class PlantError(ValueError):
    pass


# PLANT FILE

def read_plant(path):
    """A plant file, checked against the schema; every problem raises PlantError."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlantError(f"{path}: {error}") from None
    check_plant(data, path)
    return data


def check_plant(data, name="plant"):
    def need(condition, text):
        if not condition:
            raise PlantError(f"{name}: {text}")

    need(isinstance(data, dict), "not a JSON object")
    for key in NUMBER_KEYS:
        need(isinstance(data.get(key), (int, float)), f"{key} missing or not a number")
    for key in ("vdd_v", "fref_hz", "icp_unit_a", "pump_delivery", "wide_threshold_s", "bias_settle_s", "pump_settle_s",
                "preset_tau_s"):
        need(data[key] > 0, f"{key} must be positive")
    need(isinstance(data.get("corner"), str), "corner missing")
    need(isinstance(data.get("source"), str), "source missing")
    taps = data.get("taps_v")
    need(isinstance(taps, list) and len(taps) == 3 and taps[0] < taps[1] < taps[2], "taps_v needs three ascending values")
    window = data.get("window_v")
    need(isinstance(window, list) and len(window) == 2 and window[0] < window[1], "window_v needs two ascending values")
    vtunes = data.get("vtune_v")
    need(isinstance(vtunes, list) and len(vtunes) == POINTS, f"vtune_v needs {POINTS} points")
    need(all(a < b for a, b in zip(vtunes, vtunes[1:])), "vtune_v must ascend")
    curves = data.get("f_hz")
    need(isinstance(curves, list) and len(curves) == BANDS, f"f_hz needs {BANDS} bands")
    for band, curve in enumerate(curves):
        need(isinstance(curve, list) and len(curve) == POINTS, f"band {band} needs {POINTS} values")
        need(all(isinstance(value, (int, float)) and value > 0 for value in curve), f"band {band} has a bad value")
    passives = data.get("filter")
    need(isinstance(passives, dict), "filter missing")
    for key in FILTER_KEYS:
        need(isinstance(passives.get(key), (int, float)) and passives[key] > 0, f"filter.{key} missing or not positive")


# LOOP FILTER
# Every capacitor returns to vdd, which is steady here, so the node voltages obey
#   C2 dvctrl/dt = i - (vctrl - vzero)/R1 - (vctrl - vtune)/R3
#   C1 dvzero/dt = (vctrl - vzero)/R1
#   C3 dvtune/dt = (vctrl - vtune)/R3
# with i the pump current into vctrl. The matrix is symmetric in y = sqrt(C) v, so its
# eigenvectors give the exact response to a constant current over any interval.

class Filter:
    def __init__(self, r1, c1, c2, r3, c3):
        self.capacitance = np.array([c2, c1, c3])
        conductance = np.array([[1 / r1 + 1 / r3, -1 / r1, -1 / r3],
                                [-1 / r1, 1 / r1, 0.0],
                                [-1 / r3, 0.0, 1 / r3]])
        root = np.sqrt(self.capacitance)
        symmetric = -conductance / np.outer(root, root)
        self.rates, self.modes = np.linalg.eigh(symmetric)
        self.rates[np.abs(self.rates) < 1e-6 * np.max(np.abs(self.rates))] = 0.0
        self.root = root
        self.input = self.modes.T @ (np.array([1.0, 0.0, 0.0]) / root)

    def step(self, voltages, current, duration):
        """Node voltages (vctrl, vzero, vtune) after a constant current for a duration."""
        modal = self.modes.T @ (self.root * voltages)
        decay = np.exp(self.rates * duration)
        with np.errstate(divide="ignore", invalid="ignore"):
            gain = np.where(self.rates == 0.0, duration, np.expm1(self.rates * duration) / self.rates)
        modal = decay * modal + gain * self.input * current
        return (self.modes @ modal) / self.root


# PLANT

@dataclass
class Controls:
    bias_en: int = 0
    pump_en: int = 0
    div_rstb: int = 0
    band: int = 0
    icp: int = 0
    nsel: int = 0
    preset_en: int = 0
    preset_sel: int = 1  # {sel1, sel0}


@dataclass
class Cycle:
    divclk_rises: list      # seconds after the reference's rising edge
    div_phase: int          # at the falling edge
    wide: bool              # read at the falling edge, with a clear after every fall
    wide_sets: list         # (set, end) seconds after the rising edge, while a pulse holds the flag set
    vlow: bool
    vhigh: bool
    phase_error: float = None  # reference's lead at the detector, None if no edge pair closed
    arming: float = None       # first divide-by-two edge after the falling edge, None if none
    next_edge: float = None    # the divide-by-two edge after it
    arming_phase: int = 0      # divide-by-two edges since the divider edge, just after arming


class Plant:
    """The analog loop at reference-cycle resolution: preset, pump, filter, ring and dividers."""

    def __init__(self, data):
        check_plant(data)
        self.data = data
        self.vdd = data["vdd_v"]
        self.period = 1 / data["fref_hz"]
        self.filter = Filter(*(data["filter"][key] for key in FILTER_KEYS))
        self.vtunes = np.array(data["vtune_v"], dtype=float)
        self.curves = np.array(data["f_hz"], dtype=float)
        self.taps = data["taps_v"]
        self.forced_error = None
        self.drift = None
        self.reset()

    def reset(self):
        self.time = 0.0
        self.voltages = np.full(3, self.taps[1])
        self.bias_time = None
        self.half_phase = 0.0        # divide-by-two cycles, fractional
        self.half_edges = 0          # since the divider left reset
        self.pending_rises = []      # divider rising edges, absolute seconds
        self.divider_rises = 0
        self.ratio = None
        self.up_since = None
        self.down_since = None
        self.reset_at = None
        self.wide_late = False       # set after the last falling edge

    @property
    def vctrl(self):
        return self.voltages[0]

    @property
    def vtune(self):
        return self.voltages[2]

    # RING

    def band_frequency(self, band, vtune):
        """The ring's frequency in a band, flat beyond the measured window."""
        return float(np.interp(vtune, self.vtunes, self.curves[band]))

    def ring_frequency(self, controls):
        if self.bias_time is None:
            return 0.0
        if self.forced_error is not None:
            ratio = RATIOS[controls.nsel]
            return 2 * ratio * self.data["fref_hz"] * (1 + self.forced_error)
        frequency = self.band_frequency(controls.band, self.vtune)
        # the ring runs slow while its bias settles, to within 1% at bias_settle_s
        settle = self.data["bias_settle_s"] / math.log(100)
        return frequency * (1 - math.exp(-(self.time - self.bias_time) / settle))

    def drift_to(self, other, cycles):
        """Move the ring's curves to another plant file's over a number of cycles."""
        self.drift = (self.curves.copy(), np.array(other["f_hz"], dtype=float), 0, cycles)

    def advance_drift(self):
        if self.drift is None:
            return
        start, end, done, cycles = self.drift
        done += 1
        share = min(1.0, done / cycles)
        self.curves = start + share * (end - start)
        self.drift = None if share >= 1 else (start, end, done, cycles)

    # ONE REFERENCE CYCLE

    def cycle(self, controls):
        """Run from one rising edge of the reference to the next."""
        start, stop, fall = self.time, self.time + self.period, self.time + self.period / 2
        ratio = RATIOS[controls.nsel]
        if controls.bias_en and self.bias_time is None:
            self.bias_time = start
        if not controls.bias_en:
            self.bias_time = None
        self.advance_drift()

        # divide-by-two edges and the divider's rising edges
        if ratio != self.ratio and self.ratio is not None:
            # a new ratio keeps the divider's state but not an edge in flight
            phase = min(self.half_edges - self.ratio * self.divider_rises, ratio - 1)
            self.half_edges, self.pending_rises = ratio * self.divider_rises + phase, []
        self.ratio = ratio
        rate = self.ring_frequency(controls) / 2
        halves_at_fall = self.half_edges
        after_fall = []              # (time, divide-by-two edges) of each edge after the falling edge
        if not controls.div_rstb:
            self.half_edges, self.divider_rises, self.pending_rises = 0, 0, []
            halves_at_fall = 0
            self.half_phase = (self.half_phase + rate * self.period) % 1.0
        elif rate > 0:
            first = math.floor(self.half_phase) + 1
            phase_end = self.half_phase + rate * self.period
            for edge in range(first, math.floor(phase_end) + 1):
                when = start + (edge - self.half_phase) / rate
                self.half_edges += 1
                if when <= fall:
                    halves_at_fall = self.half_edges
                else:
                    after_fall.append((when, self.half_edges))
                if self.half_edges % ratio == 0:
                    self.pending_rises.append(when + self.data["divider_delay_s"])
            self.half_phase = phase_end - math.floor(phase_end)

        rises = [when for when in self.pending_rises if when < stop]
        self.pending_rises = [when for when in self.pending_rises if when >= stop]
        rises_before_fall = self.divider_rises + sum(when <= fall for when in rises)
        self.divider_rises += len(rises)
        div_phase = halves_at_fall - ratio * rises_before_fall if controls.div_rstb else 0
        if not 0 <= div_phase <= ratio:
            raise PlantError(f"divider phase {div_phase} out of range at {self.time * 1e9:.1f} ns "
                             f"({halves_at_fall} edges, {rises_before_fall} divider edges, ratio {ratio})")

        sets, errors = self.detector_and_filter(controls, start, stop, rises)
        wide = self.wide_late or any(begin <= fall - start for begin, _ in sets)
        self.wide_late = any(begin > fall - start for begin, _ in sets)
        self.time = stop
        result = Cycle(divclk_rises=[when - start for when in rises], div_phase=int(div_phase), wide=wide,
                       wide_sets=sets,
                       vlow=self.vctrl < self.taps[0], vhigh=self.vctrl > self.taps[2],
                       phase_error=max(errors, key=abs) if errors else None)
        if len(after_fall) >= 2:
            result.arming, result.next_edge = after_fall[0][0] - start, after_fall[1][0] - start
            result.arming_phase = after_fall[0][1] % ratio
        return result

    def detector_and_filter(self, controls, start, stop, rises):
        """Tri-state detector with its reset delay, the pump into the filter, or the preset;
        the wide flag's set intervals and the phase error of every edge pair that the detector closed."""
        # the charge that reaches the filter per second of phase error, not the DC current
        icp = (self.data["icp_fixed_codes"] + controls.icp) * self.data["icp_unit_a"] * self.data["pump_delivery"]
        icp *= self.pump_ready()
        reset = self.data["pfd_reset_s"]
        events = sorted([(start, "ref")] + [(when, "div") for when in rises])
        pulses = []
        errors = []
        now = start
        for when, kind in events + [(stop, "end")]:
            now = self.pump_until(controls, icp, now, when, pulses)
            if kind == "ref" and self.up_since is None:
                self.up_since = when
            elif kind == "div" and self.down_since is None:
                self.down_since = when
            if self.up_since is not None and self.down_since is not None and self.reset_at is None:
                self.reset_at = max(self.up_since, self.down_since) + reset
                errors.append(self.down_since - self.up_since)
        if controls.preset_en:
            tap = self.taps[preset_tap_index(controls.preset_sel)]
            hold = math.exp(-(stop - start) / self.data["preset_tau_s"])
            self.voltages = tap + (self.voltages - tap) * hold
        self.voltages = np.clip(self.voltages, 0.0, self.vdd)

        # the flag sets once a pulse has run for the threshold, and the logic clears it
        threshold = self.data["wide_threshold_s"]
        sets = []
        for begin, end in pulses + self.open_pulses(stop):
            flagged = max(begin + threshold, start)
            if flagged < end:
                sets.append((flagged - start, end - start))
        return sorted(sets), errors

    def pump_ready(self):
        """The pump's share of its current; its references come up with the bias, to within 1%
        at pump_settle_s."""
        if self.bias_time is None:
            return 0.0
        settle = self.data["pump_settle_s"] / math.log(100)
        return 1 - math.exp(-(self.time - self.bias_time) / settle)

    def open_pulses(self, now):
        return [(since, now) for since in (self.up_since, self.down_since) if since is not None]

    def pump_until(self, controls, icp, now, until, pulses):
        """Integrate the filter from now to until, resetting the detector on the way."""
        while True:
            segment_end = until if self.reset_at is None or self.reset_at > until else self.reset_at
            up, down = self.up_since is not None, self.down_since is not None
            current = icp * (int(down) - int(up)) if controls.pump_en and not controls.preset_en else 0.0
            if segment_end > now:
                self.voltages = self.filter.step(self.voltages, current, segment_end - now)
            now = segment_end
            if self.reset_at is not None and self.reset_at <= until:
                pulses += self.open_pulses(self.reset_at)
                self.up_since = self.down_since = self.reset_at = None
                continue
            return now


def preset_tap_index(preset_sel):
    """{sel1, sel0}: 01 centre, 00 low tap, 10 high tap."""
    return {0b01: 1, 0b11: 1, 0b00: 0, 0b10: 2}[preset_sel & 3]
