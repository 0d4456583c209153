import pytest

from model import short_checks

UNIT_A = 20e-6 / 24


def test_spacing_check_passes_a_quadrature_ring():
    figures, verdict = short_checks.spacing_verdict([0.03, 0.11, 0.27], 1.0)
    assert verdict.passed
    assert figures["spacing_nominal_deg"] == pytest.approx(0.27, abs=0)


def test_spacing_check_fails_a_converter_on_the_wrong_cell():
    # Made-up spacings of a ring whose clk90 comes a cell early.
    figures, verdict = short_checks.spacing_verdict([0.2, 21.5, 0.3], 1.0)
    assert not verdict.passed
    assert verdict.row().startswith("FAIL spacing")


def test_spacing_check_refuses_a_missing_read():
    with pytest.raises(ValueError):
        short_checks.spacing_verdict([0.2, float("nan")], 1.0)
    with pytest.raises(ValueError):
        short_checks.spacing_verdict([], 1.0)


def test_pump_unit_passes_the_design_at_every_passive_scale():
    for scale in (0.8, 1.0, 1.2):
        _, verdict = short_checks.unit_verdict(UNIT_A / scale, 7.0e3 * scale, 0.70)
        assert verdict.passed


def test_pump_unit_fails_a_doubled_mirror():
    figures, verdict = short_checks.unit_verdict(2 * UNIT_A, 7.0e3, 0.70)
    assert not verdict.passed
    assert verdict.row().startswith("FAIL unit")
    assert figures["unit_error_pct"] == pytest.approx(100.0)


def test_pump_unit_fails_a_unit_that_does_not_follow_vdd():
    # A fixed unit at ff's 0.735 V is 4.8% low, inside; at 0.63 V it is 11% high.
    assert short_checks.unit_verdict(UNIT_A, 7.0e3, 0.735)[1].passed
    assert not short_checks.unit_verdict(UNIT_A, 7.0e3, 0.63)[1].passed
