import pytest

from model.coldstart import cold_start
from model.spice import SimulationError
from rtl.bench import SOURCES, BenchError, check_compile_log, read_results, reset_test, top_outputs

RESULTS = """<testsuites><testsuite name="logic">
<testcase name="cold_start/corner=tt/ratio=16" />
<testcase name="band_short_of_target/short=0.0044"><failure message="locked" /></testcase>
<testcase name="reference_out_of_range/side=low"><error message="crash" /></testcase>
<testcase name="trimmed_gain/corner=ss"><skipped /></testcase>
</testsuite></testsuites>
"""

# An output one bit wider than the reset test's net, with its top bit unknown.
WIDE_TOP = """module pll_ctrl (
  input  logic       refclk,
  input  logic       rst_n,
  output logic [6:0] icp,
  output logic       locked
);
  assign icp    = {1'bx, 6'd0};
  assign locked = 1'b0;
endmodule
"""

NARROW_TESTBENCH = """module reset_tb;
  logic       refclk = 1'b0, rst_n = 1'b0;
  logic [5:0] icp;
  logic       locked;
  pll_ctrl dut (.*);
  initial begin
    #10 $display("unknown_outputs = %0d", $countones($isunknown(icp)));
    $finish;
  end
endmodule
"""

WIDTH_WARNING_LOG = """rtl/divcount.sv:39: sorry: constant selects in always_* processes are not fully supported.
rtl/tb/reset_tb.sv:17: warning: Port 19 (icp) of module pll_ctrl expects 7 bit(s), given 6.
rtl/tb/reset_tb.sv:17:        : Padding 1 high bits of the port.
"""


def test_results_count_failures_errors_and_skips_as_misses(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert read_results(path) == [("cold_start/corner=tt/ratio=16", True), ("band_short_of_target/short=0.0044", False),
                                  ("reference_out_of_range/side=low", False), ("trimmed_gain/corner=ss", False)]


def test_missing_or_empty_results_fail(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "results.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='logic' /></testsuites>")
    with pytest.raises(BenchError):
        read_results(empty)


def test_cold_start_on_a_bad_plant_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        cold_start(tmp_path / "missing.json", tmp_path / "run")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt"}')
    with pytest.raises(SimulationError):
        cold_start(garbled, tmp_path / "garbled_run")


# RESET TEST

def test_width_warning_in_the_compile_log_fails():
    with pytest.raises(BenchError, match=r"expects 7 bit\(s\), given 6\. Padding 1 high bits"):
        check_compile_log(WIDTH_WARNING_LOG)
    check_compile_log(WIDTH_WARNING_LOG.splitlines()[0])


def test_output_wider_than_the_testbench_net_fails(tmp_path):
    top, testbench = tmp_path / "pll_ctrl.sv", tmp_path / "narrow_tb.sv"
    top.write_text(WIDE_TOP)
    testbench.write_text(NARROW_TESTBENCH)
    with pytest.raises(BenchError, match=r"Port \d+ \(icp\) of module pll_ctrl expects 7 bit\(s\), given 6"):
        reset_test(tmp_path / "run", sources=[top], testbench=testbench)


def test_unknown_top_bit_of_a_wide_output_is_counted(tmp_path):
    top = tmp_path / "pll_ctrl.sv"
    top.write_text(WIDE_TOP)
    assert reset_test(tmp_path / "run", sources=[top]) == 1


def test_outputs_are_sized_from_the_port_list(tmp_path):
    top = tmp_path / "pll_ctrl.sv"
    top.write_text("""module pll_ctrl #(parameter int LIMIT = 4) (
  input  logic       refclk,   // reference
  output logic [0:7] count, total,
  output logic       done
);
endmodule
""")
    assert top_outputs([top]) == [("count", 8), ("total", 8), ("done", 1)]
    assert ("icp", 8) in top_outputs(SOURCES)


def test_port_list_that_cannot_be_read_fails(tmp_path):
    top = tmp_path / "pll_ctrl.sv"
    top.write_text("module pll_ctrl #(parameter int WIDTH = 4) (input logic clk, output logic [WIDTH-1:0] count);\n"
                   "endmodule\n")
    with pytest.raises(BenchError, match="not understood"):
        top_outputs([top])
    other = tmp_path / "other.sv"
    other.write_text("module other (input logic clk, output logic done);\nendmodule\n")
    with pytest.raises(BenchError, match="no port list"):
        top_outputs([other])
