import numpy as np
import pytest

from model.loop import LEAD_S, RELEASE_S, reference_delay, settling_cycle, tolerance
from model.spice import SimulationError

PROBE = RELEASE_S + 7e-9


def wave(divider, reference):
    return {"div": np.array(divider), "ref": np.array(reference)}


def test_delay_puts_reference_ahead_of_first_divider_edge():
    # Fixture delay of 16 ps: the source must fire 216 ps ahead of the divider edge.
    delay = reference_delay(wave([2.5e-9, 4.1e-9, 8.1e-9], [PROBE + 16e-12]), PROBE)
    assert delay == pytest.approx(4.1e-9 - LEAD_S - 16e-12, abs=1e-15)


def test_delay_ignores_edges_before_the_reset():
    delay = reference_delay(wave([1e-9, 5e-9], [PROBE + 10e-12]), PROBE)
    assert delay == pytest.approx(5e-9 - LEAD_S - 10e-12, abs=1e-15)


def test_slower_fixture_moves_the_source_earlier():
    fast = reference_delay(wave([4e-9], [PROBE + 5e-12]), PROBE)
    slow = reference_delay(wave([4e-9], [PROBE + 25e-12]), PROBE)
    assert fast - slow == pytest.approx(20e-12, abs=1e-15)


@pytest.mark.parametrize("divider, reference", [
    ([], [PROBE + 1e-11]),
    ([1e-9], [PROBE + 1e-11]),
    ([PROBE + 1e-9], [PROBE + 1e-11]),
    ([4e-9], []),
])
def test_missing_edges_fail(divider, reference):
    with pytest.raises(SimulationError):
        reference_delay(wave(divider, reference), PROBE)


# SETTLING

def test_settling_cycle_is_the_first_quiet_cycle():
    assert settling_cycle([200, -120, 40, 20, -10, 5, 3], 25) == 3


def test_settling_cycle_of_a_quiet_run_is_zero():
    assert settling_cycle([10, -5, 3], 25) == 0


def test_settling_cycle_sees_a_late_excursion():
    assert settling_cycle([200, 10, 5, 30, 4, 2], 25) == 4


def test_unsettled_run_has_no_settling_cycle():
    assert settling_cycle([200, 10, 5, 4, 30], 25) is None


def test_fine_run_sets_the_charge_tolerance(tmp_path):
    assert tolerance(tmp_path, True).joinpath("tolerance.spice").read_text() == ".options chgtol=1e-17\n"
    assert "options" not in tolerance(tmp_path, False).joinpath("tolerance.spice").read_text()
