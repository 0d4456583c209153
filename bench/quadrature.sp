four phases at the sampling switches, one band and tuning voltage
.include corner.spice
.include cells.spice
.include settings.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* TUNING INPUT
* vctrl is held as the filter holds it, and vtune comes through the filter's own third pole.
Vctrl vdd vctrl {vdd-vt}
R3 vctrl vtune {3k*rscale}
C3 vtune vdd {0.08p*cscale}

Rb0 b0 bit0 1k
Rb1 b1 bit1 1k
Rb2 b2 bit2 1k
Rb3 b3 bit3 1k
Vb0 bit0 0 {vdd*(band-2*floor(band/2))}
Vb1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bit2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 bit3 0 {vdd*floor(band/8)}
Vrstb rstb 0 0
Vnsel nsel 0 0

* OSCILLATOR WITH ITS LOADS
Xbias en en nbias pbias pload ntail vdd 0 bias
Xvco vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 vdd 0 vco
Xdivider ring4p ring4n nsel nsel rstb div pre1 pre2 count0 count1 half_clock nbias vdd 0 divider
* The state capture's clock input, which half_clock drives in the loop. Left out, a fall of
* half_clock at ff and wire = 1 stopped a quadrature seed with a time step too small.
.subckt state_clock_input clock vdd vss
NP first clock vdd vdd pmos_lvt l=20n nfin=2
NN first clock vss vss nmos_lvt l=20n nfin=1
Cw first vss {0.15f*wire}
.ends state_clock_input
Xstate half_clock vdd 0 state_clock_input

* SAMPLING SWITCHES
* The scatter code gives each switch instance its own copy, so the switches take offsets.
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
* A 0.3 V kick stopped seed 7 at ff with a time step too small on vtune at 0.15 ns.
.ic v(xvco.ring1p)={vdd} v(xvco.ring1n)={vdd-0.2}

* The divide-by-ten's stacked nodes float at DC at -40 C, where no leakage holds
* them, so every node carries 10 Gohm to ground for the operating point.
* SPARSE, not KLU: with KLU the first seed at 5.0 GHz at ff found no operating point
* (design failures, "Operating points on KLU").
.options method=trap rshunt=1e10
.tran 1p {tstop} 0 {maxstep}

.control
save v(clk0) v(clk90) v(clk180) v(clk270)
run
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk0) v(clk90) v(clk180) v(clk270)
.endc
.end
