loop settling with the detector, pump and filter on transistors and a behavioural ring and divider
.include corner.spice
.include cells.spice
.include settings.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vfix fix 0 {vdd}

* REFERENCE
* The same fixture as the whole-loop deck, so the same source delay serves both
Vrefsource refsource 0 pulse(0 {vdd} {tref} 20p 20p {2n-20p} 4n)
Rrefsource refsource refdrive 1k  $ a 20 ps pole; at 50 and 100 Ohm the 1 and 2 ps poles stopped the tt and ff loops at reference edges
Crefdrive refdrive 0 20f  $ the pin's own capacitance
Nrefp1 refmid refdrive fix fix pmos_lvt l=20n nfin=8  $ as the whole-loop deck's fixture
Nrefn1 refmid refdrive 0 0 nmos_lvt l=20n nfin=8  $ as the whole-loop deck's fixture
Nrefp2 ref refmid fix fix pmos_lvt l=20n nfin=8  $ as the whole-loop deck's fixture
Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=8  $ as the whole-loop deck's fixture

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
* The wide flag's clear as the logic drives it, as in the whole-loop deck
Vwideclear wideclearing 0 pulse(0 {vdd} {tref+2n+60p} 20p 20p {2n-20p} 4n)
Rwideclear wideclearing wide_clear 1k

* BIAS, DETECTOR, PUMP, FILTER AND PRESET
Xbias biasen pumpen nbias pbias pload ntail vdd 0 bias
Xpfd ref div up upb dn dnb wide wide_clear vdd 0 pfd
Xpump up upb dn dnb pumpen biasen icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 vctrl nbias pbias vdd 0 pump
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

* LOGIC INPUT
* The wide flag carries the first flip-flop's data pin and a wire, as in the whole-loop deck.
Cwide wide 0 1.6f

* RING
* Node phase holds the ring's phase in cycles (1 V a cycle). Its source, written
* with the run, charges it at the ring's measured frequency in the chosen band, linear
* between the five taps.
.include ring_curve.spice
Cphase phase 0 1p
Bclk0 clk0 0 V = vdd/2*(1 + tanh(sin(2*pi*v(phase))/0.1))

* DIVIDER
* The output rises when the phase passes a multiple of the ratio plus the divider's
* fitted delay. It is held low until a quarter of a divider period before the first edge, as
* the reset holds the transistor divider.
Bdiv div 0 V = vdd/2*(1 + tanh(sin(2*pi*(v(phase) - delaycycles)/ratio)/0.01))
+ * 0.5*(1 + tanh((time - tgate)/10p))

* START
.ic v(vctrl)={vlock} v(vtune)={vlock} v(zero)={vlock} v(phase)={phase0}
+ v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd}
* Gear integration: with trapezoidal steps the run at ff stopped with a time step too small
* at a reference edge (152 ns in with the 100 Ohm driver, 5.9 ns in with 1 kOhm, 7.9 ns with
* a smooth reference or 50 ps edges, and at 152 ns with ten times the iteration limit). With
* gear it ran through. The ring here is a phase integrator, which gear's damping leaves alone.
.options method=gear rshunt=1e10
.include tolerance.spice
.tran 1p {tstop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata loop.txt v(ref) v(div) v(clk0) v(vctrl) i(vdd)
.endc
.end
