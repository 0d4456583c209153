import re

import numpy as np

from model.ring import BANDS, WORKERS, read_steps, tuning_job
from model.spice import run_many

TEMPERATURES_C = (-40.0, 27.0, 125.0)


def at_temperature(job, celsius):
    """The same run with the corner header's temperature replaced."""
    folder = job[0]
    header = folder / "corner.spice"
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {celsius:g}", header.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"{header}: expected one .temp line, found {count}")
    header.write_text(text)
    return job


def temperature_drift(corner):
    """Each band's frequency at the centre tap at -40, 27 and 125 C, and its drift in %/K."""
    vtune = corner.vdd / 2
    cases = [(band, celsius) for band in range(BANDS) for celsius in TEMPERATURES_C]
    jobs = [at_temperature(tuning_job(corner, band, [vtune], f"drift_b{band}_{celsius:+.0f}C"), celsius)
            for band, celsius in cases]
    run_many(jobs, WORKERS)
    frequency = {case: read_steps(job[0], corner.vdd, 1)[0][0] for case, job in zip(cases, jobs)}

    result = {}
    for band in range(BANDS):
        cold, room, hot = (frequency[(band, celsius)] for celsius in TEMPERATURES_C)
        result[f"f_b{band}_ghz"] = room / 1e9
        result[f"drift_b{band}_cold_pct_per_k"] = (room - cold) / room / (TEMPERATURES_C[1] - TEMPERATURES_C[0]) * 100
        result[f"drift_b{band}_hot_pct_per_k"] = (hot - room) / room / (TEMPERATURES_C[2] - TEMPERATURES_C[1]) * 100
    drifts = [value for key, value in result.items() if key.startswith("drift")]
    result["drift_worst_pct_per_k"] = float(np.max(np.abs(drifts)))
    return result
