ring supply path with its bias nodes held in turn
.include corner.spice
.include cells.spice
.include settings.spice

* SUPPLY AND CONTROLS
* vtune hangs from vdd, as the filter holds it. The enable and band bits are logic
* levels of the same supply, so they follow vdd.
Vdd vdd 0 dc {vdd+dv} sin({vdd+dv} {ripple/2} {tone})
Ven en vdd 0
Vtune vdd vtune {vdd-vt}
Rb0 b0 bit0 1k
Rb1 b1 bit1 1k
Rb2 b2 bit2 1k
Rb3 b3 bit3 1k
Eb0 bit0 0 vdd 0 {band-2*floor(band/2)}
Eb1 bit1 0 vdd 0 {floor(band/2)-2*floor(band/4)}
Eb2 bit2 0 vdd 0 {floor(band/4)-2*floor(band/8)}
Eb3 bit3 0 vdd 0 {floor(band/8)}
Vrstb rstb 0 0
Vnsel nsel 0 0

* BIAS AND HELD NODES
* A node that is not held joins its bias output through a 0 V source.
Xbias en en nbias pbias pload_bias ntail_bias vdd 0 bias
.if (hold_pload == 1)
Vpload vdd pload {pload_drop}
.else
Vpload pload_bias pload 0
.endif
.if (hold_nbias == 1)
Vntail ntail 0 {nbias_hold}
.else
Vntail ntail_bias ntail 0
.endif

* OSCILLATOR WITH ITS LOADS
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
.ic v(xvco.ring1p)={vdd} v(xvco.ring1n)={vdd-0.3}

* The divide-by-ten's stacked nodes float at DC at -40 C, where no leakage holds
* them, so every node carries 10 Gohm to ground for the operating point.
.options method=trap rshunt=1e10
.save v(ring4p) v(ring4n) v(vdd) v(pload) v(ntail)
.save i(v.xvco.x1.vtail) i(v.xvco.x2.vtail) i(v.xvco.x3.vtail) i(v.xvco.x4.vtail)
.tran 1p {tstop} 0 {maxstep}

.control
run
let ring = v(ring4p) - v(ring4n)
set wr_singlescale
set wr_vecnames
wrdata ring.txt ring v(vdd) v(pload) v(ntail) i(v.xvco.x1.vtail) i(v.xvco.x2.vtail) i(v.xvco.x3.vtail) i(v.xvco.x4.vtail)
.endc
.end
