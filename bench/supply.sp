supply ripple on the oscillator at one band and lock voltage
.include corner.spice
.include cells.spice
.include settings.spice

* SUPPLY
* vdd is flat while the ring settles and carries the ripple from tsettle on.
Vdd vdd 0 sin({vdd} {ripple/2} {fripple} {tsettle})

* CONTROL CODES
* Logic on the same supply drives every code, so a high bit follows vdd.
Een enable 0 vdd 0 1
Eb0 bit0 0 vdd 0 {band-2*floor(band/2)}
Eb1 bit1 0 vdd 0 {floor(band/2)-2*floor(band/4)}
Eb2 bit2 0 vdd 0 {floor(band/4)-2*floor(band/8)}
Eb3 bit3 0 vdd 0 {floor(band/8)}
Eicp0 icpcode0 0 vdd 0 {icp-2*floor(icp/2)}
Eicp1 icpcode1 0 vdd 0 {floor(icp/2)-2*floor(icp/4)}
Eicp2 icpcode2 0 vdd 0 {floor(icp/4)-2*floor(icp/8)}
Eicp3 icpcode3 0 vdd 0 {floor(icp/8)-2*floor(icp/16)}
Eicp4 icpcode4 0 vdd 0 {floor(icp/16)-2*floor(icp/32)}
Eicp5 icpcode5 0 vdd 0 {floor(icp/32)-2*floor(icp/64)}
Eicp6 icpcode6 0 vdd 0 {floor(icp/64)-2*floor(icp/128)}
Eicp7 icpcode7 0 vdd 0 {floor(icp/128)}
Ren enable en 1k
Rb0 bit0 b0 1k
Rb1 bit1 b1 1k
Rb2 bit2 b2 1k
Rb3 bit3 b3 1k
Ricp0 icpcode0 icp0 1k
Ricp1 icpcode1 icp1 1k
Ricp2 icpcode2 icp2 1k
Ricp3 icpcode3 icp3 1k
Ricp4 icpcode4 icp4 1k
Ricp5 icpcode5 icp5 1k
Ricp6 icpcode6 icp6 1k
Ricp7 icpcode7 icp7 1k
Rrstb rstb 0 1k
Rnsel nsel 0 1k
Rpre pre 0 1k
Rsel0 sel0 0 1k
Rsel1 sel1 0 1k

* IDLE PUMP
* The pump is enabled with both steering pairs parked on the dump, so vctrl sees
* the leakage it sees in lock. A disabled pump leaks far more.
Rup up 0 1k
Rdn dn 0 1k
Rupb upb vdd 1k
Rdnb dnb vdd 1k

* CONTROL PATH
Xbias en en nbias pbias pload ntail vdd 0 bias
Xpump up upb dn dnb en en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 vctrl nbias pbias vdd 0 pump
Xfilter vctrl zero vtune vdd filter
Xpreset pre sel0 sel1 vctrl zero vdd 0 preset

* OSCILLATOR WITH ITS LOADS
Xvco vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 vdd 0 vco
Xdivider ring4p ring4n nsel nsel rstb div pre1 pre2 count0 count1 half_clock nbias vdd 0 divider
* The state capture's clock input, which half_clock drives in the loop, as in the quadrature
* deck, where its absence stopped a seed at ff and wire = 1 on a fall of half_clock.
Nstatep state_first half_clock vdd vdd pmos_lvt l=20n nfin=2
Nstaten state_first half_clock 0 0 nmos_lvt l=20n nfin=1
Cwstate state_first 0 {0.15f*wire}

* WIRE LOAD
* The nets that the loop's top level carries get its wire load here.
Cw0 nbias 0 {0.15f*wire}
Cw1 pbias 0 {0.15f*wire}
Cw2 pload 0 {0.15f*wire}
Cw9 ntail 0 {0.15f*wire}
Cw3 up 0 {0.15f*wire}
Cw4 upb 0 {0.15f*wire}
Cw5 dn 0 {0.15f*wire}
Cw6 dnb 0 {0.15f*wire}
Cw7 ring4p 0 {0.15f*wire}
Cw8 ring4n 0 {0.15f*wire}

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

* START
* The filter starts at the lock voltage and the ring away from its balanced point,
* so that it needs no noise to start.
.ic v(vctrl)={vlock} v(vtune)={vlock} v(zero)={vlock}
+ v(xvco.ring1p)={vdd} v(xvco.ring1n)={vdd-0.3}

* The divide-by-ten's stacked nodes float at DC at -40 C, where no leakage holds
* them, so every node carries 10 Gohm to ground for the operating point.
.options method=trap rshunt=1e10
.tran 1p {tstop} {tsettle} {maxstep}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata supply.txt v(clk0) v(clk90) v(clk180) v(clk270) v(vtune) v(vctrl) v(vdd)
.endc
.end
