current_design pll_ctrl

# DIVIDER FIGURES
# From the schematic's benches at ss and ff: divclk's rise and the strobe's fall after the
# rising divide-by-two edge that launches both (make div-state), and the divide-by-two
# period at the top of band 15 (vco bench, 5.40 and 7.65 GHz), where the band search can
# drive the divider. The routed design is timed with one corner loaded, named by
# TIMING_CORNER. The flow loads both at once and repairs at the slow corner's period with
# the delays of both.
set timing_corner [expr {[info exists ::env(TIMING_CORNER)] ? $::env(TIMING_CORNER) : "both"}]
switch $timing_corner {
  slow    { set divclk_delay {143 144}; set strobe_delay {51 51}; set half_period 370 }
  fast    { set divclk_delay {80 80};   set strobe_delay {29 30}; set half_period 261 }
  both    { set divclk_delay {80 144};  set strobe_delay {29 51}; set half_period 370 }
  default { error "TIMING_CORNER must be slow or fast, not $timing_corner" }
}

# CLOCKS
create_clock -name refclk -period 4000 [get_ports refclk]
create_clock -name divclk -period [expr {8 * $half_period}] [get_ports divclk]
create_clock -name capture -period 4000 -waveform [list 0 [expr {$half_period / 2}]] \
  [get_ports div_capture]
set_clock_uncertainty -setup 50 [get_clocks refclk]
set_clock_uncertainty -hold 20 [get_clocks refclk]

# divclk and the strobe are counted from their shared divide-by-two edge.
set_clock_latency -source -min [lindex $divclk_delay 0] [get_clocks divclk]
set_clock_latency -source -max [lindex $divclk_delay 1] [get_clocks divclk]
set_clock_latency -source -min [lindex $strobe_delay 0] [get_clocks capture]
set_clock_latency -source -max [lindex $strobe_delay 1] [get_clocks capture]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

set_input_delay 800 -clock refclk [get_ports {psel penable pwrite paddr[*] pwdata[*] rst_n}]
set_output_delay 800 -clock refclk [all_outputs]

# COUNT INTO THE SLOTS
# A divider edge's count must reach the slots after the strobe's fall on the same
# divide-by-two edge, and before its fall on the next one.
set_max_delay $half_period -from [get_clocks divclk] -to [get_clocks capture]
set_min_delay 0 -from [get_clocks divclk] -to [get_clocks capture]

# The state capture's bench reads div_state at the strobe's fall, and the state holds
# until the next capture, a reference cycle later.
set_input_delay 0 -max -clock capture -clock_fall [get_ports {div_state[*]}]
set_input_delay 0 -min -clock capture -add_delay [get_ports {div_state[*]}]

# BUNDLE INTO REFCLK
# The slots and their Gray pointer change at least 1.1 ns before the refclk edge that can
# first take the pointer, and the pointer's second flip-flop holds the read a cycle further.
set_max_delay 1100 -from [get_clocks capture] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks capture] -to [get_clocks refclk]

# Every path from divclk to refclk goes through the slots.
set_clock_groups -asynchronous -group refclk -group divclk

# At reset release the sequencer holds the bias off and the divider in reset, so neither
# divclk nor the strobe runs.
set_false_path -from [get_ports rst_n] -to [get_clocks {divclk capture}]

# ASYNCHRONOUS INPUTS
# wide, vlow and vhigh change at any time and each enters two flip-flops.
set_input_delay 0 -clock refclk [get_ports {wide vlow vhigh}]
set_max_delay 500 -from [get_ports {wide vlow vhigh}]
set_false_path -hold -from [get_ports {wide vlow vhigh}]
