import numpy as np

from model.ring import (BANDS, PHASES, centring_pct, flatness_pct, overlap_pct, tuning_gains, tuning_runs,
                        window_points)
from model.sampler import switch_device, turn_off_levels
from model.spice import ROOT, prepare

TARGETS_HZ = (4.0e9, 4.5e9, 5.0e9)


def write_curves(path, vtunes, curves):
    header = "band," + ",".join(f"f_{value:.3f}v_ghz" for value in vtunes)
    rows = [f"{band}," + ",".join(f"{f / 1e9:.5f}" for f in curves[band]) for band in sorted(curves)]
    path.write_text("\n".join([header] + rows) + "\n")


def switch_levels(corner):
    """Each phase's turn-off level of the deck's own sampling switch, without mismatch."""
    device = switch_device((ROOT / "bench/vco.sp").read_text())
    found = turn_off_levels(prepare(corner, "switch_levels"), {phase: device for phase in PHASES})
    return {phase: found[phase] for phase in PHASES}


def vco_figures(corner):
    vtunes = window_points(corner.vdd)
    levels = switch_levels(corner)
    runs = tuning_runs(corner, range(BANDS), vtunes, "band", levels=levels)
    curves = {band: steps[0] for band, steps in runs.items()}
    swings = np.concatenate([steps[1] for steps in runs.values()])
    spacings = np.concatenate([steps[2] for steps in runs.values()])
    write_curves(corner.folder / "tuning.csv", vtunes, curves)

    gains = np.concatenate([tuning_gains(vtunes, curves[band]) for band in range(BANDS)])
    return {
        "f_low_ghz": curves[0][-1] / 1e9,
        "f_high_ghz": curves[BANDS - 1][0] / 1e9,
        "overlap_pct": min(overlap_pct(curves[band], curves[band + 1]) for band in range(BANDS - 1)),
        "kvco_least_ghz_per_v": float(np.min(-gains)) / 1e9,
        "kvco_most_ghz_per_v": float(np.max(-gains)) / 1e9,
        "kvco_flatness_pct": max(flatness_pct(vtunes, curves[band], corner.vdd) for band in range(BANDS)),
        "target_margin_pct": min(centring_pct(curves, target) for target in TARGETS_HZ),
        "swing_min_mv": float(np.min(swings)) * 1e3,
        "swing_max_mv": float(np.max(swings)) * 1e3,
        "spacing_nominal_deg": float(np.max(spacings)),
        "switch_level_v": levels[PHASES[0]],
    }
