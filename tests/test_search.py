import pytest

from model import search
from model.search import DECISIONS, Outcome, decision_plant, holders, ideal_count, predict, rtl_parameter, target

VTUNES = [0.15, 0.2, 0.275, 0.35, 0.425, 0.5, 0.55]


def made_up_plant(fref=4.47e9 / 18, spacing=0.12e9, reach=0.3e9):
    """Band b is 3.0 GHz + b * spacing at the centre tap, reach higher at the low tap
    and lower at the high tap, on a straight line."""
    curves = []
    for band in range(16):
        centre = 3.0e9 + band * spacing
        curves.append([centre + reach * (0.35 - vtune) / 0.15 for vtune in VTUNES])
    return {"corner": "tt", "source": "made up", "temp_c": 27, "vdd_v": 0.7, "fref_hz": fref,
            "taps_v": [0.2, 0.35, 0.5], "window_v": [0.15, 0.55], "vtune_v": VTUNES, "f_hz": curves,
            "icp_unit_a": 1.25e-6, "icp_fixed_codes": 24,
            "filter": {"r1_ohm": 7e3, "c1_f": 9e-12, "c2_f": 0.2e-12, "r3_ohm": 3e3, "c3_f": 0.08e-12},
            "pfd_reset_s": 88e-12, "wide_threshold_s": 229e-12, "divider_delay_s": 103e-12,
            "bias_settle_s": 213e-9, "preset_tau_s": 3.6e-9}


def test_target_between_two_centres_takes_the_better_centred_band():
    # 4.47 GHz: band 12 (4.44 GHz centre) holds it 0.27 GHz from its low tap, band 13 only
    # 0.21 GHz from its high tap
    plant = made_up_plant()
    assert holders(plant, 18) == [10, 11, 12, 13, 14]
    assert predict(plant, 18) == {Outcome(12, False, False)}


def test_better_centred_next_band_is_taken():
    plant = made_up_plant(fref=4.53e9 / 18)
    assert predict(plant, 18) == {Outcome(13, False, False)}


def test_reference_beyond_every_band_predicts_a_fail():
    top = made_up_plant(fref=5.2e9 / 18)
    assert not holders(top, 18)
    assert predict(top, 18) == {Outcome(15, True, True)}
    bottom = made_up_plant(fref=2.6e9 / 18)
    assert predict(bottom, 18) == {Outcome(0, True, False)}


def test_reference_in_band_zero_only():
    plant = made_up_plant(fref=2.95e9 / 18, spacing=0.25e9, reach=0.2e9)
    assert holders(plant, 18) == [0]
    assert predict(plant, 18) == {Outcome(0, False, False)}


def test_count_between_two_whole_numbers_takes_both_branches():
    plant = decision_plant(made_up_plant(), 18, "compare", 0)
    step = 2 * plant["fref_hz"] / search.SEARCH_CYCLES
    plant["f_hz"][5][3] = (target(18) + 0.5) * step
    assert predict(plant, 18, exact=True) == {Outcome(6, False, False), Outcome(4, False, False)}


@pytest.mark.parametrize("decision", sorted(DECISIONS))
@pytest.mark.parametrize("ratio", [16, 20])
def test_one_count_either_side_of_a_decision_moves_the_outcome(decision, ratio):
    sides = [decision_plant(made_up_plant(), ratio, decision, side) for side in (0, 1)]
    outcomes = [predict(side, ratio, exact=True) for side in sides]
    assert all(len(outcome) == 1 for outcome in outcomes)
    assert outcomes[0] != outcomes[1]
    # the fast bias and preset leave nothing to allow for
    assert predict(sides[0], ratio) == outcomes[0]


def test_decision_plant_reads_its_counts():
    plant = decision_plant(made_up_plant(), 18, "centring", 1)
    goal = target(18)
    assert [ideal_count(plant, 6, tap) - goal for tap in ("centre", "low", "high")] == pytest.approx([20, 60, -21])


def test_slow_bias_widens_the_first_count():
    plant = decision_plant(made_up_plant(), 18, "compare", 0)
    counts = search.Counts(plant, bias_cycles=0, settle_cycles=8)
    plant["bias_settle_s"] = 213e-9
    assert len(counts(8, "centre", 0, "centre")) > 1
    assert len(counts(8, "centre", 6, "centre")) == 1


def test_rtl_parameter(tmp_path):
    assert rtl_parameter("LOCK_CYCLES") > 0
    header = tmp_path / "top.sv"
    header.write_text("module top #(\n  // parameter int LOCK_CYCLES = 5\n  parameter int OTHER = 3\n) ();\nendmodule\n")
    assert rtl_parameter("OTHER", header) == 3
    with pytest.raises(ValueError):
        rtl_parameter("LOCK_CYCLES", header)
