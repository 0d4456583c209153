whole loop on transistors, started in band at the lock voltage
.include corner.spice
.include cells.spice
.include settings.spice

* SUPPLIES
* Vdd feeds the IP alone, so its current is the loop's power. Fixtures sit on Vfix.
Vdd vdd 0 {vdd}
Vfix fix 0 {vdd}

* REFERENCE
* 250 MHz from a 20 ps source through 100 Ohm and two inverters on the fixture supply
Vrefsource refsource 0 pulse(0 {vdd} {tref} 20p 20p {2n-20p} 4n)
Rrefsource refsource refdrive 1k  $ a 20 ps pole; at 50 and 100 Ohm the 1 and 2 ps poles stopped the tt and ff loops at reference edges
Crefdrive refdrive 0 20f  $ the pin's own capacitance
Nrefp1 refmid refdrive fix fix pmos_lvt l=20n nfin=8
Nrefn1 refmid refdrive 0 0 nmos_lvt l=20n nfin=8
Nrefp2 ref refmid fix fix pmos_lvt l=20n nfin=8
Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=8

* CONTROL CODES
* Static through the run except the divider reset, released at trelease once the
* ring has started. The reference stays low until its first edge at tref.
Vbiasen biasenable 0 {vdd}
Vpumpen pumpenable 0 {vdd}
Vrstb rstbenable 0 pwl(0 0 {trelease} 0 {trelease+20p} {vdd})
Vb0 bit0 0 {vdd*(band-2*floor(band/2))}
Vb1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bit2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 bit3 0 {vdd*floor(band/8)}
Vnsel0 nselect0 0 {vdd*nsel0}
Vnsel1 nselect1 0 {vdd*nsel1}
Vicp0 icpcode0 0 {vdd*(icp-2*floor(icp/2))}
Vicp1 icpcode1 0 {vdd*(floor(icp/2)-2*floor(icp/4))}
Vicp2 icpcode2 0 {vdd*(floor(icp/4)-2*floor(icp/8))}
Vicp3 icpcode3 0 {vdd*(floor(icp/8)-2*floor(icp/16))}
Vicp4 icpcode4 0 {vdd*(floor(icp/16)-2*floor(icp/32))}
Vicp5 icpcode5 0 {vdd*(floor(icp/32)-2*floor(icp/64))}
Vicp6 icpcode6 0 {vdd*(floor(icp/64)-2*floor(icp/128))}
Vicp7 icpcode7 0 {vdd*floor(icp/128)}
Vpre preset 0 0
* The logic raises the wide flag's clear a flip-flop's clock-to-output after each fall of the
* reference and lowers it the same time after the next rise: 60 ps after the source's edge,
* which reaches the detector 31 to 35 ps after it at ff, tt and ss.
Vwideclear wideclearing 0 pulse(0 {vdd} {tref+2n+60p} 20p 20p {2n-20p} 4n)
Rbiasen biasenable biasen 1k
Rpumpen pumpenable pumpen 1k
Rrstb rstbenable rstb 1k
Rb0 bit0 b0 1k
Rb1 bit1 b1 1k
Rb2 bit2 b2 1k
Rb3 bit3 b3 1k
Rnsel0 nselect0 nsel0 1k
Rnsel1 nselect1 nsel1 1k
Ricp0 icpcode0 icp0 1k
Ricp1 icpcode1 icp1 1k
Ricp2 icpcode2 icp2 1k
Ricp3 icpcode3 icp3 1k
Ricp4 icpcode4 icp4 1k
Ricp5 icpcode5 icp5 1k
Ricp6 icpcode6 icp6 1k
Ricp7 icpcode7 icp7 1k
Rpre preset pre 1k
Rsel0 preset sel0 1k
Rsel1 preset sel1 1k
Rwideclear wideclearing wide_clear 1k

* LOOP
Xpll ref biasen pumpen b0 b1 b2 b3 nsel0 nsel1 rstb icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 pre sel0 sel1
+ clk0 clk90 clk180 clk270 div vctrl vtune wide wide_clear vlow vhigh capture ds0 ds1 ds2 ds3 vdd 0 pll

* SAMPLING SWITCHES
Vhalf half 0 {vdd/2}
Ns0 d0 clk0 s0 0 nmos_lvt l=20n nfin=32
Rs0 s0 half 100
Cs0 d0 0 50f
Ns90 d90 clk90 s90 0 nmos_lvt l=20n nfin=32
Rs90 s90 half 100
Cs90 d90 0 50f
Ns180 d180 clk180 s180 0 nmos_lvt l=20n nfin=32
Rs180 s180 half 100
Cs180 d180 0 50f
Ns270 d270 clk270 s270 0 nmos_lvt l=20n nfin=32
Rs270 s270 half 100
Cs270 d270 0 50f

* LOGIC INPUTS
* Each output to the logic carries what the logic hangs on it, from the kit's DFFHQNx1
* (0.49 fF a clock pin, 0.59 fF a data pin) and 1 fF of wire. Left bare, capture swung
* rail to rail within one 4 ps step at tt and the next step's Newton iterate went to NaN
* (design failures, "Whole loop stopped at refdrive: bare logic outputs").
Ccapture capture 0 3f  $ clocks the divider count's 56 slot and 2 pointer flip-flops through a clock buffer: its input and a long wire
Cds0 ds0 0 3.4f  $ the data of the count's four slots, one pin each, and a wire
Cds1 ds1 0 3.4f  $ the data of the count's four slots, one pin each, and a wire
Cds2 ds2 0 3.4f  $ the data of the count's four slots, one pin each, and a wire
Cds3 ds3 0 3.4f  $ the data of the count's four slots, one pin each, and a wire
Cvlow vlow 0 1.6f  $ the synchroniser's data pin and a wire
Cvhigh vhigh 0 1.6f  $ the synchroniser's data pin and a wire
Cwide wide 0 1.6f  $ the first flip-flop's data pin and a wire

* START
* The filter starts at the lock voltage, the detector idle and the ring away from its
* balanced point so that it needs no noise to start. The detector's reset loop has no
* stable DC state, so its flip-flops and reset are set; held on its outputs instead, the
* operating point was near singular at ff.
.ic v(vctrl)={vlock} v(vtune)={vlock} v(xpll.zero)={vlock}
* The state capture's latches start low. At ff the operating point otherwise ran out of
* time steps, as the window comparators' bench did at ff.
.ic v(xpll.xstate.arm_m)=0 v(xpll.xstate.arm_s)=0 v(xpll.xstate.late_m)=0 v(xpll.xstate.late_s)=0
.ic v(xpll.xstate.ca_m)=0 v(xpll.xstate.ca_s)=0 v(xpll.xstate.cb_m)=0 v(xpll.xstate.cb_s)=0
.ic v(xpll.xstate.pa_m)=0 v(xpll.xstate.pa_s)=0 v(xpll.xstate.pb_m)=0 v(xpll.xstate.pb_s)=0
+ v(xpll.xpfd.qu)=0 v(xpll.xpfd.qd)=0 v(xpll.xpfd.rstb)={vdd}
+ v(xpll.xvco.ring1p)={vdd} v(xpll.xvco.ring1n)={vdd-0.3}

* The divide-by-ten's stacked nodes float at DC at -40 C, where no leakage holds
* them, so every node carries 10 Gohm to ground for the operating point.
.options method=trap rshunt=1e10
.options klu

* The default charge tolerance (1e-14 C) is more than any node here holds, so the step
* control crosses every edge in maximum steps. At ff one such step sent a Newton iterate
* to NaN. The fine run sets 1e-17 C here, which follows the edges at twice the CPU time.
.include tolerance.spice
.tran 1p {tstop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata loop.txt v(ref) v(div) v(clk0) v(vctrl) i(vdd) v(xpll.zero) v(vtune)
.endc
.end
