net pump charge per cycle behind the detector, reference and divider aligned
.include corner.spice
.include cells.spice
.include settings.spice
* Every node carries 10 Gohm to ground. With the set-only wide flag the operating point
* at -40 C otherwise failed (tt devices, pump ripple deck); the net charge moved 0.08%.
.options method=trap rshunt=1e10
* The detector starts idle. Its reset loop has no stable DC state of its own, and
* at ff the operating point does not converge without one.
.ic v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd} v(xpfd.flag)=0 v(xpfd.flag_b)={vdd}

.subckt fixture_inverter in out vdd vss
NP out in vdd vdd pmos_lvt l=20n nfin=4
NN out in vss vss nmos_lvt l=20n nfin=4
.ends fixture_inverter

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
Xbias vdd vdd nbias pbias pload ntail vdd 0 bias

* DETECTOR
vref ref_in 0 dc 0 pulse(0 {vdd} 1n 20p 20p 2n 4n)
vdiv div_in 0 dc 0 pulse(0 {vdd} 1n 20p 20p 2n 4n)
Xref1 ref_in refb vdd 0 fixture_inverter
Xref2 refb ref vdd 0 fixture_inverter
Xdiv1 div_in divb vdd 0 fixture_inverter
Xdiv2 divb div vdd 0 fixture_inverter
* The wide flag is not read here and does not touch up or dn, so its clear is held low.
Xpfd ref div up upb dn dnb wide 0 vdd 0 pfd
Cw_up up 0 {0.15f*wire}
Cw_upb upb 0 {0.15f*wire}
Cw_dn dn 0 {0.15f*wire}
Cw_dnb dnb 0 {0.15f*wire}

* BLOCK
* Code 32, enabled, vctrl held at one point of the lock range.
ven en 0 dc {vdd}
vc0 icp0 0 dc 0
vc1 icp1 0 dc 0
vc2 icp2 0 dc 0
vc3 icp3 0 dc 0
vc4 icp4 0 dc 0
vc5 icp5 0 dc {vdd}
vc6 icp6 0 dc 0
vc7 icp7 0 dc 0
Xpump up upb dn dnb en en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 vctrl nbias pbias vdd 0 pump
vctl vctrl 0 dc {vctrl}

* The second edge pair on is read, after the bias and detector have settled. At tt the
* third pair gave 0.1419 fC and 87.80 ps, the second 0.1396 fC and the same reset, in
* two thirds of the time; 2 ps steps gave 0.05 fC, so the step stays at 1 ps.
.tran 1p 9n 0 1p
.control
run
let half = v(vdd)[0]/2
meas tran net_charge integ i(vctl) from=5n to=9n
meas tran up_width trig v(up) val=$&half rise=1 td=4n targ v(up) val=$&half fall=1 td=4n
meas tran dn_width trig v(dn) val=$&half rise=1 td=4n targ v(dn) val=$&half fall=1 td=4n
let net_fc = net_charge*1e15
let reset_ps = (up_width + dn_width)/2*1e12
echo "net_charge_fc = $&net_fc"
echo "reset_width_ps = $&reset_ps"
.endc
.end
