.subckt div_tspc ck nsel0 nsel1 rstb out pre1 pre2 count0 count1 vdd vss

* RESET AND CLOCK GATE
NRSTP rst rstb vdd vdd pmos_lvt l=20n nfin=2  $ minimum, rstb is static
NRSTN rst rstb vss vss nmos_lvt l=20n nfin=1  $ as above
NGATE1 clock_b ck vdd vdd pmos_lvt l=20n nfin=3  $ NAND with rstb holds the clock low in reset
NGATE2 clock_b rstb vdd vdd pmos_lvt l=20n nfin=3  $ as above
NGATE3 clock_b ck gate_mid vss nmos_lvt l=20n nfin=3  $ two in series, sized for a 15 ps edge
NGATE4 gate_mid rstb vss vss nmos_lvt l=20n nfin=3  $ as above
NCLK1 clk clock_b vdd vdd pmos_lvt l=20n nfin=8  $ drives 18 fins of clock gates with a sharp edge
NCLK2 clk clock_b vss vss nmos_lvt l=20n nfin=3  $ as above

* PRESCALER STAGE 1
* pre1 takes NOR(pre1, pre2) on the rising clock edge. The clocked PMOS sits next to x
* because, at the top of the stack, it let the precharged stack nodes share charge onto
* x while the clock was high, and a wrong state was taken.
NPRE1A1 pre1_up1 pre1_late vdd vdd pmos_lvt l=20n nfin=3  $ three PMOS in series, sized to settle within half a clock
NPRE1A2 pre1_up2 pre2_late pre1_up1 vdd pmos_lvt l=20n nfin=3  $ as above
NPRE1A3 pre1_x clk pre1_up2 vdd pmos_lvt l=20n nfin=3  $ as above
NPRE1A4 pre1_x pre1_late vss vss nmos_lvt l=20n nfin=1  $ minimum, pulls down a small node
NPRE1A5 pre1_x pre2_late vss vss nmos_lvt l=20n nfin=1  $ minimum, pulls down a small node
NPRE1B1 pre1_y clk vdd vdd pmos_lvt l=20n nfin=2  $ precharge within the low half of the clock
NPRE1B2 pre1_y pre1_x pre1_ymid vss nmos_lvt l=20n nfin=2  $ evaluate stack, fast on the rising edge
NPRE1B3 pre1_ymid clk vss vss nmos_lvt l=20n nfin=2  $ as above
NPRE1C1 pre1 pre1_y vdd vdd pmos_lvt l=20n nfin=4  $ drives the delay inverters and the counter clock
NPRE1C2 pre1 clk pre1_qmid vss nmos_lvt l=20n nfin=2  $ two in series match the PMOS
NPRE1C3 pre1_qmid pre1_y vss vss nmos_lvt l=20n nfin=2  $ as above
NPRE1R pre1 rst vss vss nmos_lvt l=20n nfin=1  $ reset clamp, the clock is held low in reset

* PRESCALER STAGE 2
* pre2 takes pre1 AND control, so control = 1 stretches a prescaler cycle to three clocks.
NPRE2A1 pre2_up1 pre1_late_b vdd vdd pmos_lvt l=20n nfin=3  $ three PMOS in series, sized to settle within half a clock
NPRE2A2 pre2_up2 control_b pre2_up1 vdd pmos_lvt l=20n nfin=3  $ as above
NPRE2A3 pre2_x clk pre2_up2 vdd pmos_lvt l=20n nfin=3  $ as above
NPRE2A4 pre2_x pre1_late_b vss vss nmos_lvt l=20n nfin=1  $ minimum, pulls down a small node
NPRE2A5 pre2_x control_b vss vss nmos_lvt l=20n nfin=1  $ minimum, pulls down a small node
NPRE2B1 pre2_y clk vdd vdd pmos_lvt l=20n nfin=2  $ precharge within the low half of the clock
NPRE2B2 pre2_y pre2_x pre2_ymid vss nmos_lvt l=20n nfin=2  $ evaluate stack, fast on the rising edge
NPRE2B3 pre2_ymid clk vss vss nmos_lvt l=20n nfin=2  $ as above
NPRE2C1 pre2 pre2_y vdd vdd pmos_lvt l=20n nfin=4  $ as NPRE1C1, keeps the two stages alike
NPRE2C2 pre2 clk pre2_qmid vss nmos_lvt l=20n nfin=2  $ two in series match the PMOS
NPRE2C3 pre2_qmid pre2_y vss vss nmos_lvt l=20n nfin=2  $ as above
NPRE2R pre2 rst vss vss nmos_lvt l=20n nfin=1  $ reset clamp, the clock is held low in reset

* HOLD DELAY
* Each prescaler output reaches a stage input through two or three inverters, so the
* clocked PMOS is off before an input falls.
NDLY1P pre1_b pre1 vdd vdd pmos_lvt l=20n nfin=2  $ minimum, two in a row give about 9 ps of hold delay
NDLY1N pre1_b pre1 vss vss nmos_lvt l=20n nfin=1  $ as above
NDLY2P pre1_late pre1_b vdd vdd pmos_lvt l=20n nfin=2  $ minimum, two in a row give about 9 ps of hold delay
NDLY2N pre1_late pre1_b vss vss nmos_lvt l=20n nfin=1  $ as above
NDLY3P pre1_late_b pre1_late vdd vdd pmos_lvt l=20n nfin=2  $ minimum, two in a row give about 9 ps of hold delay
NDLY3N pre1_late_b pre1_late vss vss nmos_lvt l=20n nfin=1  $ as above
NDLY4P pre2_b pre2 vdd vdd pmos_lvt l=20n nfin=2  $ minimum, two in a row give about 9 ps of hold delay
NDLY4N pre2_b pre2 vss vss nmos_lvt l=20n nfin=1  $ as above
NDLY5P pre2_late pre2_b vdd vdd pmos_lvt l=20n nfin=2  $ minimum, two in a row give about 9 ps of hold delay
NDLY5N pre2_late pre2_b vss vss nmos_lvt l=20n nfin=1  $ as above

* COUNTER BIT 0, CLOCKED BY PRE1
NCOUNT0I1 count0_clock_b pre1 vdd vdd pmos_lvt l=20n nfin=2  $ local clock inverter, minimum at this rate
NCOUNT0I2 count0_clock_b pre1 vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT0M1 count0_master count0_clock_b count0_b vss nmos_lvt l=20n nfin=1  $ master pass gate, minimum
NCOUNT0M2 count0_master pre1 count0_b vdd pmos_lvt l=20n nfin=2  $ as above
NCOUNT0M3 count0_master_b count0_master vdd vdd pmos_lvt l=20n nfin=2  $ master NAND with rstb, minimum
NCOUNT0M4 count0_master_b rstb vdd vdd pmos_lvt l=20n nfin=2  $ as above
NCOUNT0M5 count0_master_b count0_master count0_nand vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT0M6 count0_nand rstb vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT0M7 count0_keep_p count0_master_b vdd vdd pmos_lvt l=20n nfin=1  $ clocked keeper, off while the pass gate drives
NCOUNT0M8 count0_master count0_clock_b count0_keep_p vdd pmos_lvt l=20n nfin=1  $ as above
NCOUNT0M9 count0_master pre1 count0_keep_n vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT0M10 count0_keep_n count0_master_b vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT0S1 count0_slave pre1 count0_master_b vss nmos_lvt l=20n nfin=1  $ slave pass gate, minimum
NCOUNT0S2 count0_slave count0_clock_b count0_master_b vdd pmos_lvt l=20n nfin=2  $ as above
NCOUNT0S3 count0_nor count0_slave vdd vdd pmos_lvt l=20n nfin=2  $ slave NOR with rst, minimum
NCOUNT0S4 count0 rst count0_nor vdd pmos_lvt l=20n nfin=2  $ as above
NCOUNT0S5 count0 count0_slave vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT0S6 count0 rst vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT0S7 count0_hold_p count0 vdd vdd pmos_lvt l=20n nfin=1  $ clocked keeper, off while the pass gate drives
NCOUNT0S8 count0_slave pre1 count0_hold_p vdd pmos_lvt l=20n nfin=1  $ as above
NCOUNT0S9 count0_slave count0_clock_b count0_hold_n vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT0S10 count0_hold_n count0 vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT0Q1 count0_b count0 vdd vdd pmos_lvt l=20n nfin=2  $ complement for the toggle and the next stage
NCOUNT0Q2 count0_b count0 vss vss nmos_lvt l=20n nfin=1  $ as above

* COUNTER BIT 1, CLOCKED ON THE FALL OF COUNT0
NCOUNT1I1 count1_clock_b count0_b vdd vdd pmos_lvt l=20n nfin=2  $ local clock inverter, minimum at this rate
NCOUNT1I2 count1_clock_b count0_b vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT1M1 count1_master count1_clock_b count1_b vss nmos_lvt l=20n nfin=1  $ master pass gate, minimum
NCOUNT1M2 count1_master count0_b count1_b vdd pmos_lvt l=20n nfin=2  $ as above
NCOUNT1M3 count1_master_b count1_master vdd vdd pmos_lvt l=20n nfin=2  $ master NAND with rstb, minimum
NCOUNT1M4 count1_master_b rstb vdd vdd pmos_lvt l=20n nfin=2  $ as above
NCOUNT1M5 count1_master_b count1_master count1_nand vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT1M6 count1_nand rstb vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT1M7 count1_keep_p count1_master_b vdd vdd pmos_lvt l=20n nfin=1  $ clocked keeper, off while the pass gate drives
NCOUNT1M8 count1_master count1_clock_b count1_keep_p vdd pmos_lvt l=20n nfin=1  $ as above
NCOUNT1M9 count1_master count0_b count1_keep_n vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT1M10 count1_keep_n count1_master_b vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT1S1 count1_slave count0_b count1_master_b vss nmos_lvt l=20n nfin=1  $ slave pass gate, minimum
NCOUNT1S2 count1_slave count1_clock_b count1_master_b vdd pmos_lvt l=20n nfin=2  $ as above
NCOUNT1S3 count1_nor count1_slave vdd vdd pmos_lvt l=20n nfin=2  $ slave NOR with rst, minimum
NCOUNT1S4 count1 rst count1_nor vdd pmos_lvt l=20n nfin=2  $ as above
NCOUNT1S5 count1 count1_slave vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT1S6 count1 rst vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT1S7 count1_hold_p count1 vdd vdd pmos_lvt l=20n nfin=1  $ clocked keeper, off while the pass gate drives
NCOUNT1S8 count1_slave count0_b count1_hold_p vdd pmos_lvt l=20n nfin=1  $ as above
NCOUNT1S9 count1_slave count1_clock_b count1_hold_n vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT1S10 count1_hold_n count1 vss vss nmos_lvt l=20n nfin=1  $ as above
NCOUNT1Q1 count1_b count1 vdd vdd pmos_lvt l=20n nfin=2  $ complement for the toggle and the next stage
NCOUNT1Q2 count1_b count1 vss vss nmos_lvt l=20n nfin=1  $ as above

* MODULUS CONTROL
* control = count1 AND (nsel1 OR (nsel0 AND count0))
NCTL1 control_b count1 vdd vdd pmos_lvt l=20n nfin=2  $ minimum, has a full clock cycle to settle
NCTL2 control_up nsel1 vdd vdd pmos_lvt l=20n nfin=2  $ as above
NCTL3 control_b nsel0 control_up vdd pmos_lvt l=20n nfin=2  $ as above
NCTL4 control_b count0 control_up vdd pmos_lvt l=20n nfin=2  $ as above
NCTL5 control_b count1 control_mid vss nmos_lvt l=20n nfin=2  $ as above
NCTL6 control_mid nsel1 vss vss nmos_lvt l=20n nfin=2  $ as above
NCTL7 control_mid nsel0 control_low vss nmos_lvt l=20n nfin=2  $ as above
NCTL8 control_low count0 vss vss nmos_lvt l=20n nfin=2  $ as above

* OUTPUT
NOUTP out count1_b vdd vdd pmos_lvt l=20n nfin=4  $ drives a flip-flop clock input of a few fins
NOUTN out count1_b vss vss nmos_lvt l=20n nfin=2  $ as above

* WIRE LOAD
Cw_rst rst vss {0.15f*wire}
Cw_clock_b clock_b vss {0.15f*wire}
Cw_gate_mid gate_mid vss {0.15f*wire}
Cw_clk clk vss {0.15f*wire}
Cw_pre1_up1 pre1_up1 vss {0.15f*wire}
Cw_pre1_late pre1_late vss {0.15f*wire}
Cw_pre1_up2 pre1_up2 vss {0.15f*wire}
Cw_pre2_late pre2_late vss {0.15f*wire}
Cw_pre1_x pre1_x vss {0.15f*wire}
Cw_pre1_y pre1_y vss {0.15f*wire}
Cw_pre1_ymid pre1_ymid vss {0.15f*wire}
Cw_pre1 pre1 vss {0.15f*wire}
Cw_pre1_qmid pre1_qmid vss {0.15f*wire}
Cw_pre2_up1 pre2_up1 vss {0.15f*wire}
Cw_pre1_late_b pre1_late_b vss {0.15f*wire}
Cw_pre2_up2 pre2_up2 vss {0.15f*wire}
Cw_control_b control_b vss {0.15f*wire}
Cw_pre2_x pre2_x vss {0.15f*wire}
Cw_pre2_y pre2_y vss {0.15f*wire}
Cw_pre2_ymid pre2_ymid vss {0.15f*wire}
Cw_pre2 pre2 vss {0.15f*wire}
Cw_pre2_qmid pre2_qmid vss {0.15f*wire}
Cw_pre1_b pre1_b vss {0.15f*wire}
Cw_pre2_b pre2_b vss {0.15f*wire}
Cw_count0_clock_b count0_clock_b vss {0.15f*wire}
Cw_count0_master count0_master vss {0.15f*wire}
Cw_count0_b count0_b vss {0.15f*wire}
Cw_count0_master_b count0_master_b vss {0.15f*wire}
Cw_count0_nand count0_nand vss {0.15f*wire}
Cw_count0_keep_p count0_keep_p vss {0.15f*wire}
Cw_count0_keep_n count0_keep_n vss {0.15f*wire}
Cw_count0_slave count0_slave vss {0.15f*wire}
Cw_count0_nor count0_nor vss {0.15f*wire}
Cw_count0 count0 vss {0.15f*wire}
Cw_count0_hold_p count0_hold_p vss {0.15f*wire}
Cw_count0_hold_n count0_hold_n vss {0.15f*wire}
Cw_count1_clock_b count1_clock_b vss {0.15f*wire}
Cw_count1_master count1_master vss {0.15f*wire}
Cw_count1_b count1_b vss {0.15f*wire}
Cw_count1_master_b count1_master_b vss {0.15f*wire}
Cw_count1_nand count1_nand vss {0.15f*wire}
Cw_count1_keep_p count1_keep_p vss {0.15f*wire}
Cw_count1_keep_n count1_keep_n vss {0.15f*wire}
Cw_count1_slave count1_slave vss {0.15f*wire}
Cw_count1_nor count1_nor vss {0.15f*wire}
Cw_count1 count1 vss {0.15f*wire}
Cw_count1_hold_p count1_hold_p vss {0.15f*wire}
Cw_count1_hold_n count1_hold_n vss {0.15f*wire}
Cw_control_up control_up vss {0.15f*wire}
Cw_control_mid control_mid vss {0.15f*wire}
Cw_control_low control_low vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends div_tspc
