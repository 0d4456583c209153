import numpy as np
import pytest
from scipy.optimize import brentq

from model import loopeq
from model.loopeq import Filter, Loop

FREF = 250e6
PERIOD = 1 / FREF
ICP = 100e-6
KVCO = 2e9
RATIO = 18
R1, C1 = 7e3, 9e-12
TAU = R1 * C1

# C2, R3 and C3 small enough to leave R1 and C1 alone.
SECOND_ORDER = Filter(R1, C1, 1e-18, 1.0, 1e-18)


def loop(filter=SECOND_ORDER, icp=ICP, fref=FREF):
    return Loop(filter, icp, KVCO, RATIO, fref)


# A charge Icp e gives vtune an impulse of area Icp e R1 and a step of Icp e / C1, so the
# divider edge moves by g Icp (R1 + t / C1) with g = Kvco T / N.
def hand_open_loop(f, icp=ICP):
    gain = KVCO * PERIOD / RATIO * icp
    theta = 2 * np.pi * f * PERIOD
    proportional = np.exp(-0.5j * theta) / (2j * np.sin(theta / 2))
    integral = -1 / (4 * np.sin(theta / 2) ** 2)
    return gain * (R1 * proportional + PERIOD / C1 * integral)


def hand_crossover_continuous():
    # |G| = K sqrt(1 + (w tau)^2) / (w^2 C1) = 1 is a quadratic in w^2
    k = ICP * KVCO / RATIO
    square = (k**2 * TAU**2 + np.sqrt(k**4 * TAU**4 + 4 * C1**2 * k**2)) / (2 * C1**2)
    return np.sqrt(square) / (2 * np.pi)


# SECOND-ORDER LOOP

@pytest.mark.parametrize("f", [1e6, 11e6, 40e6])
def test_sampled_gain_matches_hand_form(f):
    assert loopeq.open_loop_z(loop(), f) == pytest.approx(hand_open_loop(f), rel=1e-4)


def test_crossover_and_margin_match_hand_form():
    fc_hand = brentq(lambda f: abs(hand_open_loop(f)) - 1, 1e6, 100e6)
    angle = np.degrees(np.angle(hand_open_loop(fc_hand)))
    fc, margin = loopeq.phase_margin(loop())
    assert fc == pytest.approx(fc_hand, rel=1e-3)
    assert margin == pytest.approx(angle + 180, abs=0.05)


def test_fast_sampling_gives_continuous_crossover_and_margin():
    fc_hand = hand_crossover_continuous()
    fc, margin = loopeq.phase_margin(loop(fref=100e9))
    assert fc == pytest.approx(fc_hand, rel=0.005)
    assert margin == pytest.approx(np.degrees(np.arctan(2 * np.pi * fc_hand * TAU)), abs=0.2)


def test_sampling_costs_margin():
    # About the lag wc T / 2 on the proportional path, which carries most of the gain here.
    fc, sampled = loopeq.phase_margin(loop())
    _, continuous = loopeq.phase_margin(loop(fref=100e9))
    lag = np.degrees(np.pi * fc * PERIOD)
    assert continuous - sampled == pytest.approx(lag, rel=0.2)


def test_continuous_gain_matches_sampled_at_low_frequency():
    f = 0.5e6
    assert loopeq.open_loop_s(loop(), f) == pytest.approx(loopeq.open_loop_z(loop(), f), rel=0.01)


def test_double_pump_current_moves_crossover():
    # The zero dominates, so the crossover roughly doubles; a factor of 2 must show.
    single = loopeq.crossover(loop())
    double = loopeq.crossover(loop(icp=2 * ICP))
    assert 1.8 < double / single < 2.1


def test_third_pole_costs_margin():
    third = Filter(R1, C1, 0.2e-12, 3e3, 0.08e-12)
    assert loopeq.phase_margin(loop(third))[1] < loopeq.phase_margin(loop())[1] - 3


# FILTER

def test_impedance_at_low_and_high_frequency():
    filter = Filter(R1, C1, 0.3e-12, 5e3, 0.32e-12)
    low = 1e3
    assert loopeq.impedance(filter, 2j * np.pi * low) == pytest.approx(
        1 / (2j * np.pi * low * (C1 + 0.3e-12 + 0.32e-12)), rel=1e-3)
    assert abs(loopeq.transimpedance(filter, 2j * np.pi * 10e9)) < abs(loopeq.impedance(filter, 2j * np.pi * 10e9))


# STEP RESPONSE

def test_first_order_step_decays_geometrically():
    # Proportional path alone: a(nT) = g Icp R1 for n >= 1, so e[k] = e0 (1 - alpha)^k.
    first_order = Filter(R1, 1.0, 1e-17, 1.0, 1e-17)
    alpha = KVCO * PERIOD / RATIO * ICP * R1
    errors = loopeq.step_errors(loop(first_order), 200e-12, 6)
    assert errors == pytest.approx(200e-12 * (1 - alpha) ** np.arange(6), rel=1e-4)


def test_step_starts_at_the_step_and_falls():
    errors = loopeq.step_errors(loop(Filter(R1, C1, 0.2e-12, 3e3, 0.08e-12)), 200e-12, 200)
    assert errors[0] == 200e-12
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 1e-15


def test_negative_step_mirrors():
    filter = Filter(R1, C1, 0.2e-12, 3e3, 0.08e-12)
    assert loopeq.step_errors(loop(filter), -200e-12, 30) == pytest.approx(
        -loopeq.step_errors(loop(filter), 200e-12, 30))


def test_settling_cycle():
    assert loopeq.settling_cycle([200, 100, 30, -26, 20, 5], 25) == 4
    assert loopeq.settling_cycle([10, 5], 25) == 0
    assert loopeq.settling_cycle([200, 10, 30], 25) is None


@pytest.mark.parametrize("errors", [[], [1.0, np.nan]])
def test_settling_cycle_garbled(errors):
    with pytest.raises(ValueError):
        loopeq.settling_cycle(errors, 25)


# SPUR

def test_spur_from_known_ripple():
    # Kvco 2 GHz/V and 0.25 mV at 250 MHz: index 2e-3, sideband 1e-3, -60 dBc.
    assert loopeq.spur_dbc(2e9, 0.25e-3, FREF) == pytest.approx(-60.0, abs=1e-9)
    assert loopeq.spur_dbc(4e9, 0.25e-3, FREF) == pytest.approx(-60.0 + 20 * np.log10(2), abs=1e-9)


def test_ripple_of_a_charge_on_a_capacitor():
    # C2 alone at fref: |Z| = 1 / (2 pi fref C2), fundamental current 2 Q fref.
    filter = Filter(1e9, 1e-18, 1e-12, 1.0, 1e-18)
    expected = 2 * 1e-15 * FREF / (2 * np.pi * FREF * 1e-12)
    assert loopeq.ripple_amplitude(filter, 1e-15, FREF) == pytest.approx(expected, rel=1e-3)


def test_spur_without_ripple_fails():
    with pytest.raises(ValueError):
        loopeq.spur_dbc(2e9, 0.0, FREF)


# GARBLED INPUT

@pytest.mark.parametrize("values", [(0, C1, 1e-13, 1e3, 1e-13), (R1, -C1, 1e-13, 1e3, 1e-13),
                                    (R1, C1, np.nan, 1e3, 1e-13)])
def test_bad_filter_fails(values):
    with pytest.raises(ValueError):
        Filter(*values)


@pytest.mark.parametrize("icp, kvco, ratio", [(0, KVCO, RATIO), (ICP, -KVCO, RATIO), (ICP, KVCO, 0)])
def test_bad_loop_fails(icp, kvco, ratio):
    with pytest.raises(ValueError):
        Loop(SECOND_ORDER, icp, kvco, ratio, FREF)


def test_loop_without_crossover_fails():
    with pytest.raises(ValueError):
        loopeq.crossover(loop(icp=1e-15))


# NETLIST

NETLIST = """
.subckt other a b
R1 a b {1k*rscale}
.ends other
.subckt filter vctrl zero vtune vdd
R1 vctrl zero {7.0k*rscale}  $ zero
C1 zero vdd {9p*cscale}
C2 vctrl vdd {0.2p*cscale}
R3 vctrl vtune {3k*rscale}
C3 vtune vdd {0.08p*cscale}
Cw0 zero vdd {0.15f*wire}
.ends filter
"""


def test_filter_from_netlist():
    filter = loopeq.filter_from_netlist(NETLIST, 1.2, 0.8)
    assert filter == Filter(7e3 * 1.2, 9e-12 * 0.8, 0.2e-12 * 0.8, 3e3 * 1.2, 0.08e-12 * 0.8)


@pytest.mark.parametrize("text", [NETLIST.replace("C3 vtune", "* C3 vtune"), ".subckt other a b\n.ends\n",
                                  NETLIST.replace("{3k*rscale}", "{3q*rscale}")])
def test_filter_from_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        loopeq.filter_from_netlist(text, 1.0, 1.0)


# START, PULSE CHARGE AND TUNING POLE

def test_an_empty_start_leaves_the_step_alone():
    assert loopeq.step_errors(loop(), 200e-12, 30, loopeq.Start()) == pytest.approx(
        loopeq.step_errors(loop(), 200e-12, 30))


def test_a_fast_ring_advances_the_divider_each_cycle():
    errors = loopeq.step_errors(loop(), 0.0, 3, loopeq.Start(frequency_error=1e-3))
    assert errors[0] == 0
    assert errors[1] == pytest.approx(-1e-3 * PERIOD)


def test_a_filter_below_the_lock_voltage_speeds_the_ring():
    errors = loopeq.step_errors(loop(), 0.0, 3, loopeq.Start(zero_v=-1e-3, vctrl_v=-1e-3, vtune_v=-1e-3))
    assert errors[1] == pytest.approx(-KVCO * 1e-3 * PERIOD**2 / RATIO, rel=1e-3)


def ideal_charge(icp=ICP, scale=1.0):
    leads = np.array([-200e-12, 0.0, 200e-12])
    return loopeq.PulseCharge(tuple(leads), tuple(-icp * scale * leads))


def test_an_ideal_pulse_table_gives_the_linear_step():
    measured = Loop(SECOND_ORDER, ICP, KVCO, RATIO, FREF, pump=ideal_charge())
    assert loopeq.step_errors(measured, 200e-12, 30) == pytest.approx(loopeq.step_errors(loop(), 200e-12, 30))


def test_a_weak_pump_removes_less_of_the_lead():
    weak = Loop(SECOND_ORDER, ICP, KVCO, RATIO, FREF, pump=ideal_charge(scale=0.5))
    assert loopeq.step_errors(weak, 200e-12, 2)[1] > loopeq.step_errors(loop(), 200e-12, 2)[1] + 10e-12


def test_the_pulse_table_runs_on_its_end_slopes():
    table = loopeq.PulseCharge((-1.0, 0.0, 1.0), (2.0, 0.0, -1.0))
    assert table(3.0) == pytest.approx(-3.0)
    assert table(-2.0) == pytest.approx(4.0)


@pytest.mark.parametrize("leads, charges", [((0.0,), (0.0,)), ((0.0, 0.0), (1.0, 2.0)),
                                            ((1.0, 0.0), (1.0, 2.0)), ((0.0, 1.0), (np.nan, 1.0))])
def test_a_garbled_pulse_table_fails(leads, charges):
    with pytest.raises(ValueError):
        loopeq.PulseCharge(leads, charges)


def test_a_fast_tuning_pole_leaves_the_loop_alone():
    fast = Loop(SECOND_ORDER, ICP, KVCO, RATIO, FREF, tuning_pole_hz=1e13)
    assert loopeq.step_errors(fast, 200e-12, 30) == pytest.approx(loopeq.step_errors(loop(), 200e-12, 30),
                                                                  abs=1e-14)


def test_a_slow_tuning_pole_lags_the_first_cycle():
    slow = Loop(SECOND_ORDER, ICP, KVCO, RATIO, FREF, tuning_pole_hz=50e6)
    assert loopeq.step_errors(slow, 200e-12, 2)[1] > loopeq.step_errors(loop(), 200e-12, 2)[1] + 5e-12


@pytest.mark.parametrize("pole", [0.0, -1e6, np.nan])
def test_tuning_pole_must_be_positive(pole):
    with pytest.raises(ValueError):
        Loop(SECOND_ORDER, ICP, KVCO, RATIO, FREF, tuning_pole_hz=pole)
