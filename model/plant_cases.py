import copy
import csv
import json
from pathlib import Path

from model import enable, fits, pulse, trim
from model.ring import BANDS, TAP_MARGIN, WINDOW_MARGIN, WORKERS, read_steps, tuning_job, window_points
from model.spice import ROOT, SimulationError, head_commit, printed, run_many
from model.temperature import at_temperature
from model.vco import write_curves

CASES = ROOT / "tests" / "cases"

# Corner settings of the sign-off limits; the temperature cases are the tt process.
CORNERS = {
    "tt": {"vdd": 0.70, "temp": 27, "rscale": 1.0, "cscale": 1.0},
    "ss": {"vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2},
    "ff": {"vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.8},
    "tt_cold": {"vdd": 0.70, "temp": -40, "rscale": 1.0, "cscale": 1.0},
    "tt_hot": {"vdd": 0.70, "temp": 125, "rscale": 1.0, "cscale": 1.0},
}
# process and temperature of each plant file's block runs
CONDITIONS = {"tt": ("tt", None), "ss": ("ss", None), "ff": ("ff", None),
              "tt_cold": ("tt", -40), "tt_hot": ("tt", 125)}
TUNING = {
    "tt": "build/signoff/vco_tt/spec/vco/tt/tuning.csv",
    "ss": "build/signoff/vco_ss/spec/vco/ss/tuning.csv",
    "ff": "build/signoff/vco_ff/spec/vco/ff/tuning.csv",
    "tt_cold": "build/signoff/plant_temperature/spec/loop/tt/tuning_-40c.csv",
    "tt_hot": "build/signoff/plant_temperature/spec/loop/tt/tuning_125c.csv",
}
BLOCKS = {name: f"build/signoff/plant_blocks_{name}/spec/loop/{name}/blocks.json" for name in ("tt", "ss", "ff")}
BLOCK_KEYS = ("divider_delay_s", "pfd_reset_s", "preset_tau_s", "wide_threshold_s")
TARGET = "make plant-cases"

# NOMINAL SCHEMATIC VALUES
FILTER = {"r1_ohm": 7e3, "c1_f": 9e-12, "c2_f": 0.2e-12, "r3_ohm": 3e3, "c3_f": 0.08e-12}
ICP_UNIT_A = 20e-6 / 24   # at 0.70 V and rscale 1
# The first bias bench at ss had nbias at 90% 98.4 ns into its supply ramp and pload
# settling with a 25 ns time constant. With the filter bypassed until the pump is enabled,
# pload now comes within 2 mV 121 ns after enable at ss, inside the same 213 ns.
BIAS_SETTLE_S = 98.4e-9 + 4.6 * 25e-9


def read_tuning(path):
    """vtune points and the frequency of every band at each, from a vco bench's tuning.csv."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    header, body = rows[0], rows[1:]
    if header[0] != "band" or len(body) != BANDS:
        raise ValueError(f"{path}: expected a band column and {BANDS} bands")
    vtunes = [float(name.removeprefix("f_").removesuffix("v_ghz")) for name in header[1:]]
    curves = [[float(value) * 1e9 for value in row[1:]] for row in sorted(body, key=lambda row: int(row[0]))]
    if any(len(curve) != len(vtunes) for curve in curves):
        raise ValueError(f"{path}: a band has the wrong number of points")
    return vtunes, curves


def read_blocks(name):
    """The block constants of one condition from its process's blocks file."""
    path = ROOT / BLOCKS[CONDITIONS[name][0]]
    if not path.is_file():
        raise FileNotFoundError(f"{BLOCKS[CONDITIONS[name][0]]}: no block runs for {name}; run make plant-blocks")
    blocks = json.loads(path.read_text()).get(name)
    if not isinstance(blocks, dict) or any(not isinstance(blocks.get(key), (int, float)) or blocks[key] <= 0
                                           for key in BLOCK_KEYS):
        raise ValueError(f"{BLOCKS[CONDITIONS[name][0]]}: no constants for {name}")
    return {key: blocks[key] for key in BLOCK_KEYS}


def commit():
    try:
        return head_commit()
    except SimulationError as failure:
        raise ValueError(str(failure)) from None


def plant_case(name, tuning_path, blocks, revision="unknown"):
    settings = CORNERS[name]
    vdd, rscale, cscale = settings["vdd"], settings["rscale"], settings["cscale"]
    vtunes, curves = read_tuning(tuning_path)
    passives = {key: round(value * (rscale if key.startswith("r") else cscale), 18) for key, value in FILTER.items()}
    process = CONDITIONS[name][0]
    shown = Path(tuning_path).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    return {
        "corner": name.split("_")[0],
        "temp_c": settings["temp"],
        "vdd_v": vdd,
        "fref_hz": 2.5e8,
        "taps_v": [round(value, 6) for value in (TAP_MARGIN, vdd / 2, vdd - TAP_MARGIN)],
        "window_v": [round(value, 6) for value in (WINDOW_MARGIN, vdd - WINDOW_MARGIN)],
        "vtune_v": vtunes,
        "f_hz": curves,
        # the unit is a fraction of vdd across a resistor of the filter's kind
        "icp_unit_a": round(ICP_UNIT_A * vdd / 0.70 / rscale, 12),
        "icp_fixed_codes": trim.ICP_FIXED_CODES,
        "pump_delivery": pulse.corner_delivery(process),
        "filter": passives,
        "pfd_reset_s": round(blocks["pfd_reset_s"], 15),
        "wide_threshold_s": round(blocks["wide_threshold_s"], 15),
        "divider_delay_s": round(blocks["divider_delay_s"], 15),
        "bias_settle_s": BIAS_SETTLE_S,
        "pump_settle_s": enable.pump_settle(process),
        "preset_tau_s": round(blocks["preset_tau_s"], 15),
        "source": f"written by {TARGET} on commit {revision}; tuning curves from {shown}; divider delay, "
                  f"detector reset and preset time constant from the block decks of make plant-blocks in "
                  f"{BLOCKS[process]}; wide threshold from the model's wide_threshold at {process}; pump delivery "
                  f"from the model's pump delivery file at {process}; the nominal "
                  f"passives scaled by rscale {rscale} and cscale {cscale}",
    }


def carried_case(name, path, blocks, revision):
    """The previous file's curves with the condition's block constants, for a condition whose
    tuning runs are missing."""
    case = json.loads(path.read_text())
    case.update({key: round(value, 15) for key, value in blocks.items()})
    case["icp_fixed_codes"] = trim.ICP_FIXED_CODES
    case["icp_unit_a"] = round(ICP_UNIT_A * CORNERS[name]["vdd"] / 0.70 / CORNERS[name]["rscale"], 12)
    case["pump_delivery"] = pulse.corner_delivery(CONDITIONS[name][0])
    case["pump_settle_s"] = enable.pump_settle(CONDITIONS[name][0])
    earlier = case["source"].split(" || ")[-1]
    case["source"] = (f"written by {TARGET} on commit {revision} with {TUNING[name]} missing, so the tuning "
                      f"curves are carried from the previous file and may be of an earlier ring; block "
                      f"constants from {BLOCKS[CONDITIONS[name][0]]}; pump delivery from the model's pump "
                      f"delivery file at {CONDITIONS[name][0]}; {trim.ICP_FIXED_CODES} fixed pump units || {earlier}")
    return case


def write_cases(names=None, folder=CASES):
    """Every plant file. A condition without tuning runs keeps its previous curves, and the
    job fails once the others are written."""
    folder.mkdir(parents=True, exist_ok=True)
    revision = commit()
    written, missing = [], []
    for name in names or CORNERS:
        source = TUNING[name]
        path = folder / f"plant_{name}.json"
        if (ROOT / source).is_file():
            case = plant_case(name, ROOT / source, read_blocks(name), revision)
        elif path.is_file():
            case = carried_case(name, path, read_blocks(name), revision)
            missing.append(source)
        else:
            raise FileNotFoundError(f"{source}: no tuning runs for {name}")
        path.write_text(json.dumps(case, indent=1) + "\n")
        written.append(path)
    if missing:
        raise FileNotFoundError(f"no tuning runs in {', '.join(missing)}; those files carry their previous curves")
    return written


# TUNING RUNS AWAY FROM 27 C

def temperature_tuning(corner, temperatures=(-40, 125)):
    """Every band at the vco bench's seven points with the header's temperature replaced."""
    vtunes = window_points(corner.vdd)
    for celsius in temperatures:
        jobs = [at_temperature(tuning_job(corner, band, vtunes, f"plant_b{band}_{celsius:+d}C"), celsius)
                for band in range(BANDS)]
        run_many(jobs, WORKERS)
        curves = {band: read_steps(job[0], corner.vdd, len(vtunes))[0] for band, job in enumerate(jobs)}
        write_curves(corner.folder / f"tuning_{celsius}c.csv", vtunes, curves)
        label = "cold" if celsius < 0 else "hot"
        print(f"f_low_{label}_ghz = {curves[0][-1] / 1e9:.4f}", flush=True)
        print(f"f_high_{label}_ghz = {curves[BANDS - 1][0] / 1e9:.4f}", flush=True)
    return Path(corner.folder)


# BLOCK CONSTANTS
# The divider's delay, the detector's reset width at mid-window and the preset's step,
# which are the model bench's own block decks and nothing else. The tt process runs them
# at 27, -40 and 125 C.

BLOCK_DECKS = ("divider", "charge_centre", "preset")
BLOCKS_FILE = "blocks.json"


def block_constants(corner, celsius=None):
    if celsius is not None:
        corner = copy.copy(corner)
        corner.folder = corner.folder / f"{celsius:+d}C"
    jobs = {name: job for name, job in fits.block_jobs(corner).items() if name in BLOCK_DECKS}
    if celsius is not None:
        jobs = {name: at_temperature(job, celsius) for name, job in jobs.items()}
    logs = dict(zip(jobs, run_many(list(jobs.values()), WORKERS)))
    return {
        "divider_delay_s": fits.divider_delay(jobs["divider"][0] / "divider.txt", corner.vdd),
        "pfd_reset_s": printed(logs["charge_centre"], "reset_width_ps") * 1e-12,
        "preset_tau_s": fits.preset_time_constant(logs["preset"]),
        "wide_threshold_s": fits.wide_threshold(corner),
    }


def block_runs(corner):
    """Every condition of the corner's process into the corner's blocks file."""
    result = {}
    for name, (process, celsius) in CONDITIONS.items():
        if process != corner.name:
            continue
        result[name] = block_constants(corner, celsius)
        for key, value in result[name].items():
            print(f"{name}_{key.removesuffix('_s')}_ps = {value * 1e12:.2f}", flush=True)
    if not result:
        raise ValueError(f"no plant condition at {corner.name}")
    (corner.folder / BLOCKS_FILE).write_text(json.dumps(result, indent=1) + "\n")
    return result
