import re
from pathlib import Path
from types import SimpleNamespace

from model import loopeq, measure, pulse
from model.loop import RATIO, REFERENCE_HZ, loop_waveforms, read_errors, settling_comparison, waveforms, whole_comparison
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
    """The comparison again, from a loop bench's run folder of one corner and a pump-pulse
    run at the same corner, lock voltage and code: against the whole loop's closed run where
    the folder holds one, or else against the settling run."""
    run, output = Path(run), Path(output)
    whole = (run / "loop_closed").is_dir()
    folder = run / ("loop_closed" if whole else "loop_settling")
    corner = parameters(folder / "corner.spice")
    settings = parameters(folder / "settings.spice")
    pulse_settings = parameters(Path(pulse_run) / "settings.spice")
    if (pulse_settings.get("vlock"), pulse_settings.get("icp")) != (settings["vlock"], settings["icp"]):
        raise SimulationError("the pulse run was not at the loop run's lock voltage and code")
    vdd = float(corner["vdd"])
    filter = loopeq.filter_from_netlist((folder / "cells.spice").read_text(), float(corner["rscale"]),
                                        float(corner["cscale"]))
    loop = loopeq.Loop(filter, logged(run / "command.log", "model_icp_ua") * 1e-6,
                       logged(run / "command.log", "model_kvco_ghz_per_v") * 1e9, RATIO, REFERENCE_HZ,
                       pump=pulse_table(pulse_run, vdd))
    output.mkdir(parents=True, exist_ok=True)
    errors = read_errors(run / "loop_errors.csv")
    if whole:
        return whole_comparison(SimpleNamespace(folder=output), loop, loop_waveforms(folder, vdd),
                                float(settings["tref"]), float(settings["vlock"]), errors)
    return settling_comparison(SimpleNamespace(folder=output), loop, waveforms(folder, vdd),
                               float(settings["tref"]), read_curve(folder / "ring_curve.spice"),
                               float(settings["vlock"]), errors)
