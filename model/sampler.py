import shutil

from model import measure
from model.mismatch import logical_lines, subcircuits
from model.spice import run

PHASES = ("clk0", "clk90", "clk180", "clk270")
SWITCHES = dict(zip(PHASES, ("Xs0", "Xs90", "Xs180", "Xs270")))
CELL = "sampling_switch"
DRAIN_STEP_V = 1e-3


# SWITCH DEVICES

def switch_device(text, instance=None):
    """Model and parameters of the switch device under instance's own copy of the
    sampling switch, or under the shared subcircuit where instance is None."""
    lines = logical_lines(text)
    blocks = subcircuits(lines)
    name = CELL if instance is None else f"{CELL}_{instance.lower()}"
    if name not in blocks:
        raise ValueError(f"no subcircuit {name}")
    start, end = blocks[name]
    devices = [line.split() for line in lines[start + 1:end] if line.split()[:1] and line.split()[0][0] in "nN"]
    if len(devices) != 1 or len(devices[0]) < 6:
        raise ValueError(f"{name} holds {len(devices)} devices, expected the switch alone")
    return " ".join(devices[0][5:])


# TURN-OFF LEVEL

def turn_off_levels(folder, devices):
    """Gate level where each switch turns off, its source at vdd/2, for devices given as
    {tag: model and parameters}. The sweep runs in a folder of its own under folder."""
    sweep = folder / "switch_level"
    if sweep.exists():
        shutil.rmtree(sweep)
    sweep.mkdir(parents=True)
    for name in (".spiceinit", "corner.spice"):
        shutil.copy(folder / name, sweep / name)
    # Each switch has a source of its own: with forty devices on one source node the sweep
    # fell back to source stepping, which failed at some points.
    lines = []
    for tag, device in devices.items():
        lines += [f"Vh{tag} h{tag} 0 {{vdd/2}}", f"Vd{tag} d{tag} h{tag} {DRAIN_STEP_V:g}",
                  f"N{tag} d{tag} gate h{tag} 0 {device}"]
    (sweep / "switches.spice").write_text("\n".join(lines) + "\n")
    run(sweep, "bench/switch_level.sp", {})

    names = {tag: f"vd{tag}#branch".lower() for tag in devices}
    data = measure.read_wrdata(sweep / "switches.txt", list(names.values()), scale="v-sweep")
    gate = data["v-sweep"]
    return {tag: measure.turn_off_level(gate, abs(data[name]) / DRAIN_STEP_V) for tag, name in names.items()}


def sampling_edges(data, levels):
    """Falling edges of each phase at its switch's turn-off level."""
    return [measure.crossings_cubic(data["time"], data[f"v({phase})"], levels[phase], "fall") for phase in PHASES]
