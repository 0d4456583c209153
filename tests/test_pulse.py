import numpy as np
import pytest

from model import pulse, spice
from model.loopeq import PulseCharge
from model.spice import SimulationError

ICP = 50e-6
VDD = 0.7


def square(time, edges, width, level):
    return np.where(np.any([(time >= edge) & (time < edge + width) for edge in edges], axis=0), level, 0.0)


def made_up_run(leads, gain=1.0, offset=0.0, drop=None):
    """Reference and divider steps at the asked leads, and a pump that sinks gain Icp t for
    a lead, plus a fixed charge a cycle."""
    time = np.arange(0.0, 4e-9 * (len(leads) * pulse.REPEAT + 2), 1e-12)
    reference = pulse.FIRST_EDGE_S + 4e-9 * np.arange(len(leads) * pulse.REPEAT)
    divider = reference + np.repeat(leads, pulse.REPEAT)
    if drop is not None:
        divider = np.delete(divider, drop)
    current = np.zeros_like(time)
    for edge, lead in zip(reference, np.repeat(leads, pulse.REPEAT)):
        width = abs(lead)
        start = edge if lead > 0 else edge + lead
        current += square(time, [start], width, -np.sign(lead) * gain * ICP)
        current += square(time, [edge + 1e-9], 100e-12, offset / 100e-12)
    return {"time": time, "v(ref)": square(time, reference, 2e-9, VDD),
            "v(div)": square(time, divider, 2e-9, VDD), "i(vsense)": current}


LEADS = np.array(pulse.LEADS_PS) * 1e-12


def test_divider_edges_trail_the_reference_by_the_lead():
    rises = pulse.edge_times([0.0, 100e-12], first=4e-9, repeat=1, fixture=30e-12)
    assert rises == pytest.approx([4.03e-9, 8.03e-9 + 100e-12])


def test_an_ideal_pump_reads_one_at_every_lead():
    offset, gains = pulse.pulse_gains(pulse.pulse_table(*pulse.read_pulses(made_up_run(LEADS, offset=-0.2e-15), VDD,
                                                                           LEADS)), ICP)
    assert offset == pytest.approx(-0.2e-15, rel=0.02)
    assert all(gain == pytest.approx(1.0, abs=0.02) for gain in gains.values())


def test_a_half_pump_reads_a_half():
    _, gains = pulse.pulse_gains(pulse.pulse_table(*pulse.read_pulses(made_up_run(LEADS, gain=0.5), VDD, LEADS)), ICP)
    assert all(gain == pytest.approx(0.5, abs=0.02) for gain in gains.values())


def test_a_missing_divider_edge_fails():
    with pytest.raises(SimulationError):
        pulse.read_pulses(made_up_run(LEADS, drop=5), VDD, LEADS)


def test_a_run_short_of_the_last_cycle_fails():
    wave = made_up_run(LEADS)
    cut = wave["time"] < 4e-9 * len(LEADS) * pulse.REPEAT + 2e-9
    with pytest.raises(SimulationError):
        pulse.read_pulses({key: value[cut] for key, value in wave.items()}, VDD, LEADS)


def test_cycle_charge_needs_the_whole_cycle():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(SimulationError):
        pulse.cycle_charges(time, np.zeros_like(time), [4.5e-9])


@pytest.mark.parametrize("asked, leads, charges", [
    ([20e-12, 50e-12, -20e-12], [20e-12, 50e-12, -20e-12], [1e-15, 2e-15, 3e-15]),  # no zero lead
    ([0.0, 20e-12], [0.0, 20e-12], [0.0, 1e-15]),  # one lead beside the zero
    ([0.0, 20e-12, 50e-12], [0.0, 20e-12, 50e-12], [0.0, np.nan, 1e-15]),
])
def test_a_table_without_its_points_fails(asked, leads, charges):
    with pytest.raises(SimulationError):
        pulse.pulse_table(asked, leads, charges)


def test_the_zero_leads_are_averaged_into_one_point():
    table = pulse.pulse_table([0.0, 0.0, 20e-12, -20e-12], [0.0, 1e-12, 20e-12, -20e-12],
                              [1e-16, 3e-16, -1e-15, 1e-15])
    assert isinstance(table, PulseCharge)
    assert table.leads == pytest.approx((-20e-12, 0.5e-12, 20e-12))
    assert table.charges[1] == pytest.approx(2e-16)


def test_the_table_is_written_as_a_pwl_source(tmp_path):
    path = tmp_path / "divider_edges.spice"
    pulse.divider_source(path, [4e-9], 0.7)
    assert path.read_text().startswith("Vdiv div 0 pwl(0.000000e+00 0.0000 4.000000e-09 0.0000 4.020000e-09 0.7000")


# DELIVERED SHARE

def made_up_table(share, offset=0.2e-15, icp=ICP):
    leads = np.array([-200, -100, -50, -20, 0, 20, 50, 100, 200]) * 1e-12
    return PulseCharge(tuple(leads), tuple(offset - share * icp * leads))


@pytest.mark.parametrize("share", [0.5, 0.95])
def test_delivered_share_is_the_slope_over_icp(share):
    assert pulse.delivered_gain(made_up_table(share), ICP) == pytest.approx(share)


def test_a_dead_pump_has_no_delivered_share():
    with pytest.raises(SimulationError):
        pulse.delivered_gain(made_up_table(0.0), ICP)


def test_a_pump_of_the_wrong_sign_fails():
    with pytest.raises(SimulationError):
        pulse.delivered_gain(made_up_table(-0.9), ICP)


def test_leads_on_one_side_give_no_delivered_share():
    table = PulseCharge((20e-12, 50e-12, 100e-12), (-1e-15, -2.5e-15, -5e-15))
    with pytest.raises(SimulationError):
        pulse.delivered_gain(table, ICP)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_around_the_middle_in_both_orders(order):
    gains = dict(list({20e-12: 0.90, -20e-12: 1.00, 200e-12: 0.95}.items())[::order])
    middle, spread = pulse.gain_spread(gains)
    assert middle == pytest.approx(0.95)
    assert spread == pytest.approx(0.05 / 0.95 * 100)


def test_spread_of_one_gain_fails():
    with pytest.raises(SimulationError):
        pulse.gain_spread({20e-12: 0.9})


LOG = """vlock_v = 0.32664
icp_code = 82
icp_ua = 95.277
pulse_gain_middle = 0.9500
pulse_gain_spread_pct = 3.10
pulse_delivered_gain = 0.9412
"""


def test_delivery_file_from_the_logs(tmp_path, monkeypatch):
    folders = {}
    for corner in ("tt", "ss"):
        log = pulse.pulse_log(tmp_path / corner, corner)
        log.parent.mkdir(parents=True)
        log.write_text(LOG)
        folders[corner] = tmp_path / corner
    path = tmp_path / "delivery.json"
    pulse.write_delivery(folders, path)
    assert pulse.corner_delivery("ss", path) == pytest.approx(0.9412)
    with pytest.raises(SimulationError):
        pulse.corner_delivery("ff", path)


def test_a_log_without_its_share_fails():
    with pytest.raises(SimulationError):
        pulse.read_pulse_log(LOG.replace("pulse_delivered_gain = 0.9412\n", ""))
    with pytest.raises(SimulationError):
        pulse.read_pulse_log(LOG.replace("0.9412", "0.0000"))


def test_a_tree_without_a_commit_cannot_name_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(SimulationError):
        spice.head_commit()
