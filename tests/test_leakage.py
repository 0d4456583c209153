import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.leakage import band_leakage, filter_resistor, filtered_current, worst_shift  # noqa: E402
from model.spice import SimulationError  # noqa: E402


# FILTERED CURRENT

def test_known_current_without_shunt():
    # 2 nA through 300 kohm lifts pload 0.6 mV over the diode
    current = filtered_current(0.1750, 0.1756, 300e3, rshunt_ohm=1e30)
    assert current == pytest.approx(2e-9, rel=1e-6)


def test_shunt_current_added_back():
    # the bench's two 10 Gohm shunts drain 2 x 0.2 V / 10 Gohm = 40 pA from pload
    current = filtered_current(0.2, 0.2, 300e3, rshunt_ohm=1e10, shunted_nodes=2)
    assert current == pytest.approx(40e-12, rel=1e-9)


def test_pload_under_diode_is_negative():
    assert filtered_current(0.1756, 0.1750, 300e3, rshunt_ohm=1e30) == pytest.approx(-2e-9, rel=1e-6)


@pytest.mark.parametrize("value", [None, float("nan"), float("inf")])
def test_missing_voltage_fails(value):
    with pytest.raises(ValueError):
        filtered_current(value, 0.2, 300e3)


def test_zero_resistor_fails():
    with pytest.raises(ValueError):
        filtered_current(0.2, 0.2, 0.0)


# RESISTOR FROM THE NETLIST

def test_resistor_scaled():
    netlist = "RX a b {1k*rscale}\nRF pdiode pload {300k*rscale} $ filter\n"
    assert filter_resistor(netlist, 1.2) == pytest.approx(360e3)


def test_resistor_of_the_bias():
    text = (ROOT / "ip/bias.sp").read_text()
    assert filter_resistor(text, 1.0) > 0


def test_missing_resistor_fails():
    with pytest.raises(SimulationError):
        filter_resistor("RB vdd degen {15k*rscale}\n", 1.0)


# ONE BAND AND THE WORST

LOG = "pdiode_v = 0.1750\npload_v = 0.1756\nring_na = 2.1\n"


def test_band_from_log():
    row = band_leakage(LOG, 300e3)
    assert row["shift_mv"] == pytest.approx(0.6 + 2 * 0.1756 / 1e10 * 300e3 * 1e3, rel=1e-6)
    assert row["leak_na"] == pytest.approx(2.0 + 2 * 0.1756 / 1e10 * 1e9, rel=1e-6)
    assert row["ring_na"] == pytest.approx(2.1)


def test_garbled_log_fails():
    with pytest.raises(SimulationError):
        band_leakage("pdiode_v = 0.1750\npload_v = oops\nring_na = 2.1\n", 300e3)


def test_worst_either_order_and_sign():
    low, high = {"shift_mv": 0.2}, {"shift_mv": -0.7}
    assert worst_shift({3: low, 9: high}) == (9, high)
    assert worst_shift({9: high, 3: low}) == (9, high)
    assert worst_shift({3: {"shift_mv": 0.9}, 9: high})[0] == 3


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst_shift({})


# ONLY GATES ON THE FILTERED PLOAD

def pload_terminals(text):
    """Terminals (drain, source, bulk) other than the gate that a device ties to pload."""
    found = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "Nn" and len(fields) > 5:
            found += [(fields[0], index) for index in (1, 3, 4) if fields[index] == "pload"]
    return found


@pytest.mark.parametrize("cell", ["vco_cell", "vco_cell_half", "vco_swing"])
def test_ring_holds_only_gates_on_pload(cell):
    text = (ROOT / f"ip/{cell}.sp").read_text()
    assert "pload" in text
    assert pload_terminals(text) == []


def test_driver_on_pload_is_found():
    assert pload_terminals("NG0N g0 b0 pload vss nmos_lvt l=20n nfin=2 $ on pload\n") == [("NG0N", 3)]
