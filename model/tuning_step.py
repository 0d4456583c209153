import numpy as np
from scipy.optimize import minimize_scalar

from model import measure, ring
from model.spice import SimulationError, run

STEP_V = 0.01
DWELL_S = 10e-9
FINAL_S = 2e-9  # the end of each dwell that counts as settled
POLE_RANGE_S = (1e-12, 20e-9)
SMALLEST_MOVE = 1e-4  # of the frequency, under which the step is taken as lost


def step_levels(vlock, step=STEP_V):
    """The lock point, a step up, the lock point again and a step down."""
    return [vlock, vlock + step, vlock, vlock - step]


def two_pole_step(time, first, second):
    """Unit step response of two real poles in cascade, by their time constants."""
    time = np.clip(np.asarray(time, dtype=float), 0, None)
    if np.isclose(first, second, rtol=1e-6, atol=0):
        second = first * (1 + 1e-6)
    return 1 - (first * np.exp(-time / first) - second * np.exp(-time / second)) / (first - second)


def period_response(edges, step, before, after, final=FINAL_S):
    """Each pair of ring periods after the step as a share of the move from the settled
    frequency before it to the mean frequency over the dwell's end. Returns each pair's
    start and stop after the step, its share, and the move."""
    edges = np.asarray(edges, dtype=float)
    settled_before = measure.edge_frequency(edges, before - final, before)
    settled_after = measure.edge_frequency(edges, after - final, after)
    move = settled_after - settled_before
    if not abs(move) > SMALLEST_MOVE * settled_before:
        raise SimulationError("the ring's frequency did not move with the step")
    inside = edges[(edges >= step) & (edges <= after - final)]
    pairs = inside[: (inside.size - 1) // 2 * 2 + 1]
    if pairs.size < 5:
        raise SimulationError(f"{inside.size} ring edges after the step")
    starts, stops = pairs[:-1:2], pairs[2::2]
    frequency = 2 / (stops - starts)
    return np.vstack([starts - step, stops - step]).T, (frequency - settled_before) / move, move


def interval_mean(intervals, first, second, points=9):
    """The two-pole step averaged over each interval, as a frequency read over it is."""
    intervals = np.atleast_2d(np.asarray(intervals, dtype=float))
    share = np.linspace(0, 1, points)
    times = intervals[:, :1] + share * (intervals[:, 1:] - intervals[:, :1])
    return two_pole_step(times, first, second).mean(axis=1)


def fit_pole(intervals, shares, filter_tau, dwell=DWELL_S, final=FINAL_S):
    """The ring's own time constant behind the filter's R3-C3 pole, by least squares on
    the period-by-period response, and the fit's rms misfit; 0 where the response is as
    fast as the filter's pole alone. The model is scaled, as the
    read is, by its own mean over the dwell's end."""
    intervals = np.atleast_2d(np.asarray(intervals, dtype=float))
    shares = np.asarray(shares, dtype=float)
    if shares.size < 4 or intervals.shape != (shares.size, 2) or not (
            np.all(np.isfinite(intervals)) and np.all(np.isfinite(shares))):
        raise SimulationError("too few or unfinished points for the tuning response")
    end = np.array([[dwell - final, dwell]])

    def misfit(log_tau):
        tau = np.exp(log_tau)
        model = interval_mean(intervals, filter_tau, tau) / interval_mean(end, filter_tau, tau, 41)[0]
        return float(np.mean((model - shares) ** 2))

    low, high = np.log(POLE_RANGE_S[0]), np.log(POLE_RANGE_S[1])
    best = minimize_scalar(misfit, bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    tau = float(np.exp(best.x))
    if tau > POLE_RANGE_S[1] * 0.99:
        raise SimulationError(f"the ring's tuning time constant {tau * 1e9:.1f} ns lies at the end of its range")
    # A response as fast as the filter's pole alone leaves no lag of the ring's own to find.
    if tau < POLE_RANGE_S[0] * 1.01:
        return 0.0, float(np.sqrt(misfit(low)))
    return tau, float(np.sqrt(best.fun))


def tuning_step(corner, band, vlock, filter):
    """Ring pole frequency from steps of +10 and -10 mV at the lock point, the gain each
    step shows, and the worst rms misfit."""
    levels = step_levels(vlock)
    folder, deck, settings = ring.tuning_job(corner, band, levels, f"tuning_step_b{band}", dwell=DWELL_S)
    run(folder, deck, settings)
    data = measure.read_wrdata(folder / "ring.txt", ["v(clk0)"])
    edges = measure.crossings(data["time"], data["v(clk0)"], corner.vdd / 2, "rise")
    filter_tau = filter.r3 * filter.c3
    taus, gains, misfits = [], [], []
    for index in (1, 3):
        step = ring.START_S + index * DWELL_S
        intervals, shares, move = period_response(edges, step, step, step + DWELL_S)
        tau, misfit = fit_pole(intervals, shares, filter_tau)
        taus.append(tau)
        gains.append(-move / (levels[index] - levels[index - 1]))
        misfits.append(misfit)
    tau = float(np.mean(taus))
    return {"tuning_pole_hz": 1 / (2 * np.pi * tau) if tau > 0 else np.inf, "tuning_tau_up_ps": taus[0] * 1e12,
            "tuning_tau_down_ps": taus[1] * 1e12, "tuning_gain_up_ghz_per_v": gains[0] / 1e9,
            "tuning_gain_down_ghz_per_v": gains[1] / 1e9, "tuning_misfit": max(misfits)}
