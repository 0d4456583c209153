import json

import numpy as np
import pytest

from model.plant import Controls, Filter, Plant, PlantError, check_plant, read_plant


def flat_plant(frequency=4.5e9, slope=0.0):
    vtunes = [0.15, 0.20, 0.275, 0.35, 0.425, 0.50, 0.55]
    return {
        "corner": "tt", "temp_c": 27, "vdd_v": 0.7, "fref_hz": 2.5e8,
        "taps_v": [0.2, 0.35, 0.5], "window_v": [0.15, 0.55], "vtune_v": vtunes,
        "f_hz": [[frequency + slope * (v - 0.35) for v in vtunes] for _ in range(16)],
        "icp_unit_a": 1.25e-6, "icp_fixed_codes": 48, "pump_delivery": 1.0,
        "filter": {"r1_ohm": 7e3, "c1_f": 9e-12, "c2_f": 0.2e-12, "r3_ohm": 3e3, "c3_f": 0.08e-12},
        "pfd_reset_s": 65e-12, "wide_threshold_s": 0.2e-9, "divider_delay_s": 53e-12,
        "bias_settle_s": 1e-12, "pump_settle_s": 1e-12, "preset_tau_s": 10e-9, "source": "test",
    }


def test_charge_settles_to_total_capacitance():
    passives = flat_plant()["filter"]
    loop_filter = Filter(*(passives[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")))
    start = np.full(3, 0.35)
    charged = loop_filter.step(start, 10e-6, 2e-9)
    settled = loop_filter.step(charged, 0.0, 2e-6)
    total = passives["c1_f"] + passives["c2_f"] + passives["c3_f"]
    assert settled == pytest.approx(0.35 + 10e-6 * 2e-9 / total, abs=1e-7)
    # right after the pulse the charge sits on C2, well above the final value
    assert charged[0] > 0.35 + 2 * 10e-6 * 2e-9 / total


def count_half_edges(plant, controls, cycles):
    """Divide-by-two edges between two falling edges, as the logic rebuilds them."""
    ratio = {0: 8, 1: 9, 2: 10}[controls.nsel]
    rises, marks = 0, []
    for _ in range(cycles + 1):
        before = rises
        result = plant.cycle(controls)
        rises += sum(when <= plant.period / 2 for when in result.divclk_rises)
        marks.append((before + sum(when <= plant.period / 2 for when in result.divclk_rises)) * ratio + result.div_phase)
        rises = before + len(result.divclk_rises)
    return marks[-1] - marks[0]


@pytest.mark.parametrize("nsel, frequency", [(0, 4.0e9 * 1.013), (1, 4.5e9 * 0.991), (2, 5.0e9 * 1.002)])
def test_ring_count_resolves_divide_by_two_edges(nsel, frequency):
    plant = Plant(flat_plant(frequency))
    controls = Controls(bias_en=1, div_rstb=1, nsel=nsel, preset_en=1, preset_sel=1)
    for _ in range(8):
        plant.cycle(controls)
    exact = frequency / 2 * 64 * plant.period
    assert abs(count_half_edges(plant, controls, 64) - exact) <= 1


def test_slow_ring_pulls_vctrl_down():
    # UP sinks current, so a ring slower than N fref must lower vctrl and vtune
    plant = Plant(flat_plant(4.5e9 * 0.99, slope=-2e9))
    controls = Controls(bias_en=1, div_rstb=1, pump_en=1, nsel=1, icp=16)
    start = plant.vtune
    for _ in range(20):
        plant.cycle(controls)
    assert plant.vtune < start - 0.005


def test_half_delivery_halves_the_charge():
    # a steady 0.2 ns lag with the pump on; the plant's pump delivers pump_delivery of its
    # DC current into the filter
    moves = []
    for share in (1.0, 0.5):
        data = flat_plant()
        data["pump_delivery"] = share
        plant = Plant(data)
        trailing_divider(plant, 0.2e-9)
        controls = Controls(bias_en=1, div_rstb=1, pump_en=1, nsel=1, icp=16)
        plant.cycle(controls)
        start = plant.vtune
        plant.cycle(controls)
        moves.append(start - plant.vtune)
    assert moves[0] > 0
    assert moves[1] == pytest.approx(moves[0] / 2, rel=0.05)


@pytest.mark.parametrize("lag, expected", [(0.10e-9, False), (0.30e-9, True)])
def test_wide_flag_follows_the_threshold(lag, expected):
    # a ring exactly at N fref whose divider edge trails the reference by lag, so every
    # up pulse lasts lag plus the 65 ps reset
    plant = Plant(flat_plant())
    trailing_divider(plant, lag)
    controls = Controls(bias_en=1, div_rstb=1, nsel=1)
    flags = [plant.cycle(controls).wide for _ in range(12)]
    assert flags[2:] == [expected] * 10


def trailing_divider(plant, lag):
    """Ring exactly at N fref, its divider edge lag after the reference at the detector."""
    plant.forced_error = 0.0
    plant.bias_time = 0.0
    edges = (plant.period + lag - plant.data["divider_delay_s"]) * 2.25e9
    plant.half_phase = np.ceil(edges) - edges
    plant.half_edges = -int(np.ceil(edges)) % 9


# The first divider edge pairs with the first reference edge, a cycle late when the divider
# leads. The detector's 65 ps reset swallows the next reference edge and so corrects the
# pairing only for leads shorter than the reset.
@pytest.mark.parametrize("lag", [0.10e-9, 0.02e-9, -0.02e-9, -0.05e-9])
def test_phase_error_is_the_reference_lead_at_the_detector(lag):
    plant = Plant(flat_plant())
    trailing_divider(plant, lag)
    controls = Controls(bias_en=1, div_rstb=1, nsel=1)
    errors = [plant.cycle(controls).phase_error for _ in range(12)]
    assert errors[2:] == pytest.approx([lag] * 10, abs=1e-13)


def test_no_divider_edge_gives_no_phase_error():
    plant = Plant(flat_plant())
    controls = Controls(bias_en=1, div_rstb=0, nsel=1)
    assert [plant.cycle(controls).phase_error for _ in range(8)] == [None] * 8


def test_bad_plant_files_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", ')
    with pytest.raises(PlantError):
        read_plant(garbled)
    with pytest.raises(PlantError):
        read_plant(tmp_path / "missing.json")
    short = flat_plant()
    short["f_hz"] = short["f_hz"][:15]
    with pytest.raises(PlantError):
        check_plant(short)
    unordered = flat_plant()
    unordered["vtune_v"][3] = 0.1
    with pytest.raises(PlantError):
        check_plant(unordered)
    no_delivery = flat_plant()
    del no_delivery["pump_delivery"]
    with pytest.raises(PlantError, match="pump_delivery"):
        check_plant(no_delivery)
    dead = flat_plant()
    dead["pump_delivery"] = 0.0
    with pytest.raises(PlantError, match="pump_delivery"):
        check_plant(dead)
    no_filter = flat_plant()
    del no_filter["filter"]["r3_ohm"]
    path = tmp_path / "no_filter.json"
    path.write_text(json.dumps(no_filter))
    with pytest.raises(PlantError):
        read_plant(path)
