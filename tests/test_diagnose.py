import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.diagnose import ring_cells  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CELLS = (ROOT / "ip/vco_cell.sp").read_text() + (ROOT / "ip/vco_cell_half.sp").read_text()


def drains(text, node):
    return [line.split()[0] for line in text.splitlines() if line.startswith("N") and line.split()[1] == node]


def test_ring_cells_ammeter_only():
    text = ring_cells(CELLS, ideal=False)
    assert drains(text, "tail_sense") == ["NT1", "NTT1", "NS01", "NS11", "NS21", "NS31"] * 2
    assert drains(text, "tail") == []
    assert text.count("Vtail tail tail_sense 0") == 2
    assert "Itail" not in text


def test_ring_cells_ideal_tails():
    text = ring_cells(CELLS, ideal=True)
    assert drains(text, "tail_off") == ["NT1", "NTT1", "NS01", "NS11", "NS21", "NS31"] * 2
    assert drains(text, "tail_sense") == []
    assert "Itail tail_sense vss {itail_vco_cell}" in text
    assert "Itail tail_sense vss {itail_vco_cell_half}" in text


def test_ring_cells_missing_cell():
    with pytest.raises(SimulationError, match="vco_cell_half"):
        ring_cells((ROOT / "ip/vco_cell.sp").read_text(), ideal=False)
