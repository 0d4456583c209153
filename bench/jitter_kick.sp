ring at its lock point with small charge kicks on ring4p, for the impulse sensitivity
.include corner.spice
.include cells.spice
.include settings.spice
.include kicks.spice

* SUPPLY AND CONTROLS
* kicks.spice holds Ikick, a train of short triangular current pulses into ring4p.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtune vdd vtune {vdd-vlock}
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

* Start the ring away from its balanced point so it needs no noise to start.
.ic v(xvco.ring1p)={vdd} v(xvco.ring1n)={vdd-0.2}

* The divide-by-ten's stacked nodes float at DC at -40 C, where no leakage holds
* them, so every node carries 10 Gohm to ground for the operating point.
.options method=trap rshunt=1e10
.tran 1p {tstop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata kick.txt v(clk0) v(ring4p) v(ring4n) v(xvco.ring3p) v(xvco.ring3n) v(xvco.ring1p) v(xvco.ring1n) v(vtune) v(pload) v(xvco.nswing) v(nbias)
.endc
.end
