import importlib
import json

from model import fits, loopeq, measure, trim
from model.spice import SimulationError

REFERENCE_HZ = fits.REFERENCE_HZ
DETECTOR_CODE = 32  # the detector and pump bench's code


# OPERATING POINTS

def operating_points(vtunes, curves, holders, pumps, delivery):
    """Every band, ratio and lock point that holds N * fref, with the code that the
    logic's trim sets from the counts at the taps and the share of Icp t that the pump
    delivers into the filter at that code."""
    points = []
    for ratio in fits.RATIOS:
        target = ratio * REFERENCE_HZ
        for band in holders[target]:
            frequency = curves[band]
            vtune = fits.lock_vtune(vtunes, frequency, target)
            code = fits.trimmed_code(vtunes, frequency, ratio)
            edge_codes = fits.trimmed_codes(vtunes, frequency, ratio)
            points.append({
                "ratio": ratio, "band": band, "vtune": vtune, "code": code, "edge_codes": edge_codes,
                "kvco": abs(fits.gain_at(vtunes, frequency, vtune)),
                "icp": fits.pump_current(pumps, code, vtune),
                "edge_icps": [fits.pump_current(pumps, each, vtune) for each in edge_codes],
                "delivery": fits.delivered_share(delivery, code),
                "edge_deliveries": [fits.delivered_share(delivery, each) for each in edge_codes],
                "centring": min(frequency[1] - target, target - frequency[5]) / (frequency[1] - frequency[5]),
            })
    if not points:
        raise SimulationError("no band holds any of the targets")
    return points


def loop_at(point, filter, icp=None, delivery=None):
    """The loop on the charge that the pump delivers per second of phase error, never
    on its DC current alone."""
    icp = point["icp"] if icp is None else icp
    delivery = point["delivery"] if delivery is None else delivery
    return loopeq.Loop(filter, icp * delivery, point["kvco"], point["ratio"], REFERENCE_HZ)


# LOOP FIGURES

def loop_figures(points, filter, net_charge=None):
    """Crossover and margin over every point and every code that the count's edge can give
    there, and over the band that the search keeps for each ratio; with the detector bench's
    net charge, the spur, worst of the ratios, from that charge scaled to each point's code."""
    for point in points:
        point["fc"], point["pm"] = loopeq.phase_margin(loop_at(point, filter))
        edges = [loopeq.phase_margin(loop_at(point, filter, icp, delivery))
                 for icp, delivery in zip(point.get("edge_icps", []), point.get("edge_deliveries", []))]
        crossovers = [point["fc"]] + [fc for fc, _ in edges]
        point["fc_low"], point["fc_high"] = min(crossovers), max(crossovers)
        point["pm_low"] = min([point["pm"]] + [pm for _, pm in edges])
        if net_charge is not None:
            charge = abs(net_charge) * (trim.ICP_FIXED_CODES + point["code"]) / (trim.ICP_FIXED_CODES + DETECTOR_CODE)
            ripple = loopeq.ripple_amplitude(filter, charge, REFERENCE_HZ)
            point["spur"] = loopeq.spur_dbc(point["kvco"], ripple, REFERENCE_HZ)

    chosen = list(centred(points).values())
    margin_index, least_margin = measure.worst({index: -point["pm_low"] for index, point in enumerate(points)})
    low_index = measure.worst({index: -point["fc_low"] for index, point in enumerate(points)})[0]
    high_index = measure.worst({index: point["fc_high"] for index, point in enumerate(points)})[0]
    result = {"bw_min_mhz": lowest(points) / 1e6, "bw_max_mhz": highest(points) / 1e6,
              "bw_chosen_min_mhz": lowest(chosen) / 1e6, "bw_chosen_max_mhz": highest(chosen) / 1e6,
              "pm_min_deg": -least_margin,
              "bw_min_delivery": points[low_index]["delivery"], "bw_max_delivery": points[high_index]["delivery"],
              "pm_min_delivery": points[margin_index]["delivery"]}
    if net_charge is not None:
        result["spur_dbc"] = measure.worst({index: point["spur"] for index, point in enumerate(points)})[1]
    return result


def lowest(points):
    return -measure.worst({index: -point["fc_low"] for index, point in enumerate(points)})[1]


def highest(points):
    return measure.worst({index: point["fc_high"] for index, point in enumerate(points)})[1]


def centred(points):
    """The best-centred band for each ratio, the one the band search keeps."""
    best = {}
    for point in points:
        if point["ratio"] not in best or point["centring"] > best[point["ratio"]]["centring"]:
            best[point["ratio"]] = point
    return best


# MODULES BUILT ELSEWHERE

def module(name):
    try:
        return importlib.import_module(name)
    except ModuleNotFoundError as missing:
        if missing.name != name:
            raise
        raise SimulationError(f"{name} is not in the tree, so its figure cannot be given") from None


MEASURED_RATIO = 18  # the ring's noise runs are made at this ratio's lock point only


def random_jitter(corner, points, filter, reset_s):
    """The estimate at each ratio's best-centred band, from one set of noise runs at
    N = 18 scaled to the others' carrier and pump current, with the pump on for the
    detector's reset and the corner's filter."""
    jitter = module("model.jitter")
    best = centred(points)
    if MEASURED_RATIO not in best:
        raise SimulationError(f"no band holds N = {MEASURED_RATIO}, so the noise runs have no lock point")
    at = best[MEASURED_RATIO]
    measured = jitter.measure_sources(corner, at["band"], at["vtune"], MEASURED_RATIO, at["code"])
    results = {}
    for ratio, point in sorted(best.items()):
        open_loop = loopeq.open_loop(loop_at(point, filter))
        results[ratio] = jitter.loop_jitter(corner, measured, ratio, open_loop, reset_s, filter, point["kvco"],
                                            point["icp"], point["delivery"])
        results[ratio]["delivery"] = point["delivery"]
        results[ratio]["band"] = point["band"]
    return results


def jitter_figures(results):
    """Each ratio's total, the worst of them, and every source's share at the worst ratio."""
    worst_ratio, total = measure.worst({ratio: result["rj_ps"] for ratio, result in results.items()})
    values = {f"rj_n{ratio}_ps": result["rj_ps"] for ratio, result in sorted(results.items())}
    values["rj_worst_ratio"] = worst_ratio
    for source, share in results[worst_ratio]["rj_by_source_ps"].items():
        values[f"rj_{source.lower()}_ps"] = share
    values["rj_ps"] = total
    return values


def phase_noise_plot(corner, results, ratio=MEASURED_RATIO):
    """Phase noise by source at the measured ratio, into the bench's folder."""
    jitter = module("model.jitter")
    result = results[ratio]
    path = corner.folder / f"phase_noise_n{ratio}.png"
    jitter.plot_phase_noise(result, path, jitter.plot_title(corner, "model", result, ratio, result["band"]))
    return path


def cold_start(plant_path):
    """The worst of N = 16, 18 and 20 for lock_time_us and settle_time_us."""
    if json.loads(plant_path.read_text()).get("wide_threshold_s") is None:
        raise SimulationError("the plant file has no wide threshold, because the detector has no wide-pulse "
                              "output to measure, so the cold start cannot run")
    coldstart = module("model.coldstart")
    times = coldstart.cold_start(plant_path)
    if set(times) != set(fits.RATIOS):
        raise SimulationError(f"cold start gave ratios {sorted(times)}, expected {list(fits.RATIOS)}")
    return {figure: measure.worst({ratio: values[figure] for ratio, values in times.items()})[1]
            for figure in coldstart.FIGURES}
