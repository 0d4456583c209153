import numpy as np

from model.ring import BAND_STEP_S, BANDS, centring_pct, flatness_pct, overlap_pct, shared_tuning_runs, tuning_gains, window_points

TARGETS_HZ = (4.0e9, 4.5e9, 5.0e9)


def write_curves(path, vtunes, curves):
    header = "band," + ",".join(f"f_{value:.3f}v_ghz" for value in vtunes)
    rows = [f"{band}," + ",".join(f"{f / 1e9:.5f}" for f in curves[band]) for band in sorted(curves)]
    path.write_text("\n".join([header] + rows) + "\n")


def vco_figures(corner):
    # The nominal spacing is read on the rising edges at vdd/2. Read at the switches'
    # turn-off level on the falling edges at a 4 ps step, it wandered by up to 1.8 deg from
    # point to point at ff, which was the step and not the ring.
    vtunes = window_points(corner.vdd)
    runs = shared_tuning_runs(corner, range(BANDS), vtunes, "band", max_step=BAND_STEP_S)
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
    }
