ring with the loads it has in the loop, vctrl stepped through the window behind the third pole
.include corner.spice
.include cells.spice
.include settings.spice
.include stimulus.spice

* SUPPLY AND CONTROLS
* stimulus.spice holds Vctrl, a step list hung from vdd as the filter holds vctrl.
* vtune follows through the filter's third pole, whose settling the read must include.
Vdd vdd 0 {vdd+dv}
Ven en 0 {vdd+dv}
Rb0 b0 bit0 1k
Rb1 b1 bit1 1k
Rb2 b2 bit2 1k
Rb3 b3 bit3 1k
Vb0 bit0 0 {vdd*(band-2*floor(band/2))}
Vb1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bit2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 bit3 0 {vdd*floor(band/8)}

* THIRD POLE OF THE FILTER
R3 vctrl vtune {3k*rscale}
C3 vtune vdd {0.08p*cscale}
Cw0 vtune vdd {0.15f*wire}

* OSCILLATOR WITH ITS LOADS
Xbias en en nbias pbias pload ntail vdd 0 bias
Xvco vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 vdd 0 vco

* DIVIDER'S FIRST STAGE
* The ring sees only the divide-by-two and its converter. The counter behind them is
* left out, which moves no frequency by more than 0.002% at ss and saves a third of
* the run's time.
Xhalf ring4p ring4n half_p half_n nbias vdd 0 div2
Xconvert half_p half_n half_clock nbias vdd 0 cml2cmos

* COUNTER'S CLOCK INPUT
* The converter keeps the load of the counter's clock gate (3 + 3 fins, about 2 fF).
* Left open, its fast edge stopped the ff runs with a time step too small at 0.98 ns.
Cck half_clock 0 2f
Cw_clock half_clock 0 {0.15f*wire}

* SAMPLING SWITCHES
* As in the quadrature deck, whose scatter code reaches the switches through this subcircuit.
.subckt sampling_switch gate middle vss
NS hold gate source vss nmos_lvt l=20n nfin=32
RS source middle 100
CH hold vss 50f
.ends sampling_switch
Vhalf half 0 {vdd/2}
Xs0 clk0 half 0 sampling_switch
Xs90 clk90 half 0 sampling_switch
Xs180 clk180 half 0 sampling_switch
Xs270 clk270 half 0 sampling_switch

* Start the ring away from its balanced point so it needs no noise to start.
.ic v(xvco.ring1p)={vdd} v(xvco.ring1n)={vdd-0.2}

* Every node carries 10 Gohm to ground, so that a node with no DC path at -40 C still
* finds an operating point. reltol=3e-3 runs band 8 at tt 21% faster and moves its
* frequencies by under 0.001%; the 4 ps step sets the accuracy (bench notes, "CI time").
.options method=trap rshunt=1e10 reltol=3e-3
.options klu
.tran 1p {tstop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata ring.txt v(clk0) v(clk90) v(clk180) v(clk270) v(xvco.ring2p)
.endc
.end
