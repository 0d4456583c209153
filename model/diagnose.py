import numpy as np

from model import measure
from model.spice import SimulationError, prepare, run, run_many

DECK = "bench/diagnose_supply.sp"
BANDS = (8, 0, 15)
STEP_V = 0.010
RIPPLE_PP_V = 0.010
TONE_HZ = 100e6
SETTLE_S = 25e-9
DC_RECORD_S = 10e-9
RIPPLE_RECORD_S = 30e-9
DC_SPAN = (SETTLE_S, SETTLE_S + DC_RECORD_S)
MAX_STEP_S = 4e-12
WORKERS = 1

# NETS AND INSTANCES
# Names as the deck and the ring cells give them, so a new ring bias changes only these.
RING, VDD, PLOAD, NBIAS = "ring", "v(vdd)", "v(pload)", "v(ntail)"
TAIL = "tail"
CELLS = {"vco_cell": ("x2", "x4"), "vco_cell_half": ("x1", "x3")}

# CASES
# Each case adds one held node to the one before. vtune hangs from vdd in every case,
# as the filter holds it, so holding it too adds no case.
CASES = {
    "built": {"hold_pload": 0, "hold_nbias": 0, "ideal": False},
    "pload": {"hold_pload": 1, "hold_nbias": 0, "ideal": False},
    "nbias": {"hold_pload": 1, "hold_nbias": 1, "ideal": False},
    "tails": {"hold_pload": 1, "hold_nbias": 1, "ideal": True},
}


def ammeter(instance):
    return f"i(v.xvco.{instance}.vtail)"


def ring_cells(text, ideal):
    """Cell text with a 0 V source in each ring cell's tail. With ideal set, a current source
    of the cell's operating current feeds the tail, and the devices that drained it are
    left on a node of their own."""
    lines, cell, found = [], None, set()
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"] and fields[1] in CELLS:
            cell, ground = fields[1], fields[-1]
        elif cell and fields[:1] == [".ends"]:
            lines.append(f"Vtail {TAIL} {TAIL}_sense 0")
            if ideal:
                lines.append(f"Itail {TAIL}_sense {ground} {{itail_{cell}}}")
            cell = None
        elif cell and len(fields) > 4 and fields[0][0] in "Nn" and fields[1] == TAIL:
            found.add(cell)
            fields[1] = f"{TAIL}_off" if ideal else f"{TAIL}_sense"
            line = " ".join(fields)
        lines.append(line)

    missing = set(CELLS) - found
    if missing:
        raise SimulationError(f"no device drains the {TAIL} node of {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def job(corner, name, band, case, held, dv=0.0, ripple=0.0, record=DC_RECORD_S):
    folder = prepare(corner, name)
    cells = folder / "cells.spice"
    cells.write_text(ring_cells(cells.read_text(), CASES[case]["ideal"]))
    settings = {"band": band, "vt": f"{corner.vdd / 2:.4f}", "dv": f"{dv:.4f}", "ripple": f"{ripple:.4f}",
                "tone": f"{TONE_HZ:.4e}", "tstop": f"{SETTLE_S + record:.4e}", "maxstep": f"{MAX_STEP_S:.1e}",
                "hold_pload": CASES[case]["hold_pload"], "hold_nbias": CASES[case]["hold_nbias"]}
    settings.update({key: f"{value:.6g}" for key, value in held.items()})
    return folder, DECK, settings


def waves(folder):
    names = [RING, VDD, PLOAD, NBIAS] + [ammeter(x) for instances in CELLS.values() for x in instances]
    data = measure.read_wrdata(folder / "ring.txt", names)
    data["edges"] = measure.crossings(data["time"], data[RING], 0.0, "rise")
    return data


def operating_values(corner, band):
    """pload's drop, nbias and each cell's tail current, averaged while the ring runs."""
    held = {"pload_drop": 0.0, "nbias_hold": 0.0}
    spec = job(corner, f"diagnose_b{band}_operating", band, "built", held)
    run(*spec)
    data = waves(spec[0])
    values = {"frequency": measure.edge_frequency(data["edges"], *DC_SPAN),
              "pload_drop": measure.average(data["time"], data[VDD] - data[PLOAD], *DC_SPAN),
              "nbias_hold": measure.average(data["time"], data[NBIAS], *DC_SPAN)}
    for cell, instances in CELLS.items():
        values[f"itail_{cell}"] = np.mean([measure.average(data["time"], data[ammeter(x)], *DC_SPAN)
                                           for x in instances])
    return values


def diagnose_band(corner, band):
    values = operating_values(corner, band)
    held = {key: value for key, value in values.items() if key != "frequency"}
    result = {f"f_b{band}_ghz": values["frequency"] / 1e9,
              f"pload_drop_b{band}_v": values["pload_drop"], f"nbias_b{band}_v": values["nbias_hold"]}
    result.update({f"{key}_b{band}_ua": value * 1e6 for key, value in held.items() if key.startswith("itail")})

    for case in CASES:
        name = f"diagnose_b{band}_{case}"
        low = job(corner, f"{name}_low", band, case, held, dv=-STEP_V)
        high = job(corner, f"{name}_high", band, case, held, dv=STEP_V)
        ripple = job(corner, f"{name}_ripple", band, case, held, ripple=RIPPLE_PP_V, record=RIPPLE_RECORD_S)
        run_many([low, high, ripple], WORKERS)

        f_low = measure.edge_frequency(waves(low[0])["edges"], *DC_SPAN)
        f_high = measure.edge_frequency(waves(high[0])["edges"], *DC_SPAN)
        frequency, in_phase, quadrature = measure.frequency_modulation(
            waves(ripple[0])["edges"], SETTLE_S, SETTLE_S + RIPPLE_RECORD_S, TONE_HZ)
        peak = RIPPLE_PP_V / 2
        result[f"s_dc_b{band}_{case}_per_v"] = measure.step_sensitivity(f_low, f_high, STEP_V)
        # The tone's size, signed by its part in phase with vdd, and its phase apart
        size = np.copysign(np.hypot(in_phase, quadrature), in_phase)
        result[f"s_ripple_b{band}_{case}_per_v"] = size / peak
        result[f"phase_ripple_b{band}_{case}_deg"] = np.degrees(np.arctan2(quadrature, in_phase))
        result[f"sj_pp_b{band}_{case}_ps"] = 2 * abs(size) / (2 * np.pi * TONE_HZ) * 1e12
        result[f"f_ripple_b{band}_{case}_ghz"] = frequency / 1e9
    return result

