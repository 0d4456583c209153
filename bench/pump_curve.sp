pump up and down currents against vctrl at one code
.include corner.spice
.include cells.spice
.include settings.spice
.options method=trap

.subckt fixture_inverter in out vdd vss
NP out in vdd vdd pmos_lvt l=20n nfin=4
NN out in vss vss nmos_lvt l=20n nfin=4
.ends fixture_inverter

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
Xbias vdd vdd nbias pbias pload ntail vdd 0 bias

* SWITCH DRIVE
vup up_in 0 dc {vdd*up_on}
vdn dn_in 0 dc {vdd*dn_on}
Xup1 up_in upb vdd 0 fixture_inverter
Xup2 upb up vdd 0 fixture_inverter
Xdn1 dn_in dnb vdd 0 fixture_inverter
Xdn2 dnb dn vdd 0 fixture_inverter

* ENABLE AND CODE
* The code bits pass through inverters, as the enable does.
ven en_in 0 dc 0
Xen en_in en vdd 0 fixture_inverter
vc0 code0 0 dc {vdd*(1 - (code - 2*floor(code/2)))}
vc1 code1 0 dc {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
vc2 code2 0 dc {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
vc3 code3 0 dc {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
vc4 code4 0 dc {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
vc5 code5 0 dc {vdd*(1 - (floor(code/32) - 2*floor(code/64)))}
vc6 code6 0 dc {vdd*(1 - (floor(code/64) - 2*floor(code/128)))}
vc7 code7 0 dc {vdd*(1 - floor(code/128))}
Xc0 code0 icp0 vdd 0 fixture_inverter
Xc1 code1 icp1 vdd 0 fixture_inverter
Xc2 code2 icp2 vdd 0 fixture_inverter
Xc3 code3 icp3 vdd 0 fixture_inverter
Xc4 code4 icp4 vdd 0 fixture_inverter
Xc5 code5 icp5 vdd 0 fixture_inverter
Xc6 code6 icp6 vdd 0 fixture_inverter
Xc7 code7 icp7 vdd 0 fixture_inverter

* BLOCK
Xpump up upb dn dnb en en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 vctrl nbias pbias vdd 0 pump
vctl vctrl 0 dc {vdd/2}

.control
* Current into vctrl, over the window in 40 steps.
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let top_now = v(vdd) - 0.15
let step_now = (v(vdd) - 0.3)/40
set top = "$&top_now"
set step = "$&step_now"
dc vctl 0.15 $top $step
let current = -i(vctl)
wrdata pump_curve.txt current
.endc
.end
