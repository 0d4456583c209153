import pytest

from model import datasheet


def test_the_register_map_follows_the_register_block():
    registers = {name: fields for _, name, fields in datasheet.register_map()}
    assert (3, 2, "nsel", datasheet.FIELDS["CTRL"]["nsel"]) in registers["CTRL"]
    assert registers["CTRL"][-2][2] == "start"
    assert [offset for offset, _, _ in datasheet.register_map()] == [0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18]


def test_a_field_with_no_description_fails(tmp_path):
    text = open("rtl/regs.sv").read().replace("{20'b0, band_value, 4'b0, band}", "{19'b0, spare, band_value, 4'b0, band}")
    text = text.replace("output logic        pready,", "output logic        pready,\n  output logic        spare,")
    (tmp_path / "regs.sv").write_text(text)
    with pytest.raises(ValueError, match="spare"):
        datasheet.register_map(tmp_path / "regs.sv")


def test_a_register_of_the_wrong_width_fails(tmp_path):
    text = open("rtl/regs.sv").read().replace("{20'b0, band_value, 4'b0, band}", "{21'b0, band_value, 4'b0, band}")
    (tmp_path / "regs.sv").write_text(text)
    with pytest.raises(ValueError, match="33 bits"):
        datasheet.register_map(tmp_path / "regs.sv")


def test_a_pin_missing_from_the_table_fails(tmp_path):
    assert [pin for pin, _ in datasheet.pll_pins()][:3] == ["ref", "biasen", "pumpen"]
    text = open("ip/pll.sp").read().replace("vlow vhigh", "vlow vmid vhigh", 1)
    (tmp_path / "pll.sp").write_text(text)
    with pytest.raises(ValueError, match="vmid"):
        datasheet.pll_pins(tmp_path / "pll.sp")


def test_a_port_missing_from_the_table_fails(tmp_path):
    assert ("icp", "output", 8, datasheet.LOGIC_PORTS["icp"]) in datasheet.logic_ports()
    text = open("rtl/pll_ctrl.sv").read().replace("  output logic        lost\n", "  output logic        lost,\n  output logic        spare\n")
    (tmp_path / "pll_ctrl.sv").write_text(text)
    with pytest.raises(ValueError, match="spare"):
        datasheet.logic_ports(tmp_path / "pll_ctrl.sv")


def test_a_quadrature_run_without_seeds_fails(tmp_path):
    folder = tmp_path / "quadrature" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("seed1_error_deg = 2.5\nseed2_error_deg = 3.5\n")
    assert datasheet.quadrature_seeds(tmp_path, "tt") == {1: 2.5, 2: 3.5}
    (folder / "command.log").write_text("error_deg = 3.5\n")
    with pytest.raises(ValueError, match="no seed"):
        datasheet.quadrature_seeds(tmp_path, "tt")


def test_a_run_with_no_figures_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "checks": {"spec": {"items": []}}}')
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError, match="no figures"):
        datasheet.read_run(tmp_path)


def test_a_stretch_row_reads_its_own_figures():
    row = {"name": "random_jitter_stretch", "figure": "model.rj_ps", "max": 3, "stretch": True}
    assert datasheet.stretch_status(row, [2.7, 2.9]) == "met (stretch)"
    assert datasheet.stretch_status(row, [2.7, 3.5]) == "missed (stretch)"
    assert datasheet.stretch_status(row, []) == "not run (stretch)"


def test_a_row_run_at_a_moved_temperature_shows_at_its_corner():
    row = {"name": "phase_margin_ss_cold", "figure": "bandwidth.pm_min_deg", "min": 50, "unit": "deg"}
    values = {("phase_margin_ss_cold", "ss temp=-40"): (65.4, "schematic"), ("phase_margin", "ss"): (61.0, "schematic")}
    assert datasheet.corner_cell(row, values, "ss") == "65.4 deg (temp=-40)"
    assert datasheet.corner_cell(row, values, "tt") == ""
    table = "\n".join(datasheet.results_table([row], {"phase_margin_ss_cold": {"status": "pass"}}, values))
    assert "65.4 deg (temp=-40)" in table and "at that temperature" in table and "met" in table
