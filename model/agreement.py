import re
from pathlib import Path
from types import SimpleNamespace

from model import loopeq, measure, pulse
from model.loop import RATIO, REFERENCE_HZ, read_errors, settling_comparison, waveforms
from model.spice import SimulationError


def parameters(path):
    """The .param lines of a settings or corner file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    return dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", path.read_text(), re.MULTILINE))


def logged(path, name):
    match = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)$", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise SimulationError(f"{path}: no {name}")
    return float(match.group(1))


def read_curve(path):
    """The settling run's ring table: tap voltage against frequency."""
    match = re.search(r"pwl\(v\(vtune\),\s*([^)]*)\)", Path(path).read_text())
    if not match:
        raise SimulationError(f"{path}: no pwl table")
    numbers = [float(field) for field in match.group(1).split(",")]
    if len(numbers) < 4 or len(numbers) % 2:
        raise SimulationError(f"{path}: garbled pwl table")
    return dict(zip(numbers[0::2], numbers[1::2]))


def pulse_table(folder, vdd):
    wave = measure.read_wrdata(Path(folder) / "pulse.txt", ["v(ref)", "v(div)", "i(vsense)"])
    return pulse.pulse_table(*pulse.read_pulses(wave, vdd, [lead * 1e-12 for lead in pulse.LEADS_PS]))


def recompute(run, pulse_run, output):
    """The settling comparison again, from a loop bench's run folder of one corner and a
    pump-pulse run at the same corner, lock voltage and code."""
    run, output = Path(run), Path(output)
    settling = run / "loop_settling"
    corner = parameters(settling / "corner.spice")
    settings = parameters(settling / "settings.spice")
    pulse_settings = parameters(Path(pulse_run) / "settings.spice")
    if (pulse_settings.get("vlock"), pulse_settings.get("icp")) != (settings["vlock"], settings["icp"]):
        raise SimulationError("the pulse run was not at the settling run's lock voltage and code")
    vdd = float(corner["vdd"])
    filter = loopeq.filter_from_netlist((settling / "cells.spice").read_text(), float(corner["rscale"]),
                                        float(corner["cscale"]))
    loop = loopeq.Loop(filter, logged(run / "command.log", "model_icp_ua") * 1e-6,
                       logged(run / "command.log", "model_kvco_ghz_per_v") * 1e9, RATIO, REFERENCE_HZ,
                       pump=pulse_table(pulse_run, vdd))
    output.mkdir(parents=True, exist_ok=True)
    return settling_comparison(SimpleNamespace(folder=output), loop, waveforms(settling, vdd),
                               float(settings["tref"]), read_curve(settling / "ring_curve.spice"),
                               float(settings["vlock"]), read_errors(run / "loop_errors.csv"))
