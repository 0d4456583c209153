.subckt pll ref biasen pumpen b0 b1 b2 b3 nsel0 nsel1 rstb icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 pre sel0 sel1
+ clk0 clk90 clk180 clk270 div vctrl vtune wide wide_clear vlow vhigh capture ds0 ds1 ds2 ds3 vdd vss

* BIAS
Xbias biasen pumpen nbias pbias pload ntail vdd vss bias

* DETECTOR AND PUMP
Xpfd ref div up upb dn dnb wide wide_clear vdd vss pfd
Xpump up upb dn dnb pumpen biasen icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 vctrl nbias pbias vdd vss pump

* FILTER AND PRESET
Xfilter vctrl zero vtune vdd filter
Xpreset pre sel0 sel1 vctrl zero vdd vss preset
Xwindow vctrl vlow vhigh biasen vdd vss window

* OSCILLATOR
Xvco vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 vdd vss vco

* FEEDBACK DIVIDER
Xdivider ring4p ring4n nsel0 nsel1 rstb div pre1 pre2 count0 count1 half_clock nbias vdd vss divider
Xstate half_clock ref pre1 pre2 count0 count1 capture ds0 ds1 ds2 ds3 vdd vss div_state

* WIRE LOAD
Cw0 nbias vss {0.15f*wire}
Cw1 pbias vss {0.15f*wire}
Cw2 pload vss {0.15f*wire}
Cw9 ntail vss {0.15f*wire}
Cw10 zero vss {0.15f*wire}
Cw3 up vss {0.15f*wire}
Cw4 upb vss {0.15f*wire}
Cw5 dn vss {0.15f*wire}
Cw6 dnb vss {0.15f*wire}
Cw7 ring4p vss {0.15f*wire}
Cw8 ring4n vss {0.15f*wire}
Cw14 pre1 vss {0.15f*wire}
Cw15 pre2 vss {0.15f*wire}
Cw16 count0 vss {0.15f*wire}
Cw17 count1 vss {0.15f*wire}
.ends pll
