detector and pump charge into the filter for reference leads and lags at the trimmed code
.include corner.spice
.include cells.spice
.include settings.spice
* Gear integration, as in the settling run, which stopped at reference edges with trapezoidal steps
.options method=gear rshunt=1e10
* The filter starts at the lock voltage and moves with the pulses, as in the settling run
.ic v(vctrl)={vlock} v(vtune)={vlock} v(zero)={vlock}
+ v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd} v(xpfd.flag)=0 v(xpfd.flag_b)={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vfix fix 0 {vdd}

* REFERENCE
* The loop decks' fixture, so the detector sees the same reference edge
Vrefsource refsource 0 pulse(0 {vdd} {tref} 20p 20p {2n-20p} 4n)
Rrefsource refsource refdrive 1k
Crefdrive refdrive 0 20f
Nrefp1 refmid refdrive fix fix pmos_lvt l=20n nfin=8
Nrefn1 refmid refdrive 0 0 nmos_lvt l=20n nfin=8
Nrefp2 ref refmid fix fix pmos_lvt l=20n nfin=8
Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=8

* DIVIDER
* A pwl source written with the run, one edge pair a reference cycle at the cycle's lead
.include divider_edges.spice

* CONTROL CODES
Vbiasen biasen 0 {vdd}
Vpumpen pumpen 0 {vdd}
Vicp0 icp0 0 {vdd*(icp-2*floor(icp/2))}
Vicp1 icp1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
Vicp2 icp2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
Vicp3 icp3 0 {vdd*(floor(icp/8)-2*floor(icp/16))}
Vicp4 icp4 0 {vdd*(floor(icp/16)-2*floor(icp/32))}
Vicp5 icp5 0 {vdd*(floor(icp/32)-2*floor(icp/64))}
Vicp6 icp6 0 {vdd*(floor(icp/64)-2*floor(icp/128))}
Vicp7 icp7 0 {vdd*floor(icp/128)}

Vpre pre 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0

* BIAS, DETECTOR, PUMP, FILTER AND PRESET
Xbias biasen pumpen nbias pbias pload ntail vdd 0 bias
Xpfd ref div up upb dn dnb wide 0 vdd 0 pfd
Xpump up upb dn dnb pumpen biasen icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 pumpout nbias pbias vdd 0 pump
Vsense pumpout vctrl 0
Xfilter vctrl zero vtune vdd filter
Xpreset pre sel0 sel1 vctrl zero vdd 0 preset

* WIRE LOAD
Cw0 nbias 0 {0.15f*wire}
Cw1 pbias 0 {0.15f*wire}
Cw2 pload 0 {0.15f*wire}
Cw3 ntail 0 {0.15f*wire}
Cw4 up 0 {0.15f*wire}
Cw5 upb 0 {0.15f*wire}
Cw6 dn 0 {0.15f*wire}
Cw7 dnb 0 {0.15f*wire}

.include tolerance.spice
.tran 1p {tstop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata pulse.txt v(ref) v(div) i(vsense) v(vctrl)
.endc
.end
