pump current after its enables, vctrl held, up or down held on
.include corner.spice
.include cells.spice
.include settings.spice
* The enable edges stop the step control at the default charge tolerance.
.options method=trap chgtol=1e-17
.options klu

.subckt fixture_inverter in out vdd vss
NP out in vdd vdd pmos_lvt l=20n nfin=4
NN out in vss vss nmos_lvt l=20n nfin=4
.ends fixture_inverter

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
Xbias vdd vdd nbias pbias pload ntail vdd 0 bias

* SWITCH DRIVE
vup up_in 0 pwl(0 0 {drive_on} 0 {drive_on + 20p} {vdd*up_on})
vdn dn_in 0 pwl(0 0 {drive_on} 0 {drive_on + 20p} {vdd*dn_on})
Xup1 up_in upb vdd 0 fixture_inverter
Xup2 upb up vdd 0 fixture_inverter
Xdn1 dn_in dnb vdd 0 fixture_inverter
Xdn2 dnb dn vdd 0 fixture_inverter

* ENABLES
* The references come up with the bias at reference_on and the steering at close, each
* through an inverter, as the code bits do. The operating point with the references off did
* not converge at ff and -40 C, so they start on and go off at reference_off.
vrefen refen_in 0 pwl(0 0 {reference_off} 0 {reference_off + 20p} {vdd} {reference_on} {vdd} {reference_on + 20p} 0)
ven en_in 0 pwl(0 {vdd} {close} {vdd} {close + 20p} 0)
Xrefen refen_in refen vdd 0 fixture_inverter
Xen en_in en vdd 0 fixture_inverter

* CODE
* The code is zero until code_set, the trim's last quotient bit.
vc0 code0 0 pwl(0 {vdd} {code_set} {vdd} {code_set + 20p} {vdd*(1 - (code - 2*floor(code/2)))})
vc1 code1 0 pwl(0 {vdd} {code_set} {vdd} {code_set + 20p} {vdd*(1 - (floor(code/2) - 2*floor(code/4)))})
vc2 code2 0 pwl(0 {vdd} {code_set} {vdd} {code_set + 20p} {vdd*(1 - (floor(code/4) - 2*floor(code/8)))})
vc3 code3 0 pwl(0 {vdd} {code_set} {vdd} {code_set + 20p} {vdd*(1 - (floor(code/8) - 2*floor(code/16)))})
vc4 code4 0 pwl(0 {vdd} {code_set} {vdd} {code_set + 20p} {vdd*(1 - (floor(code/16) - 2*floor(code/32)))})
vc5 code5 0 pwl(0 {vdd} {code_set} {vdd} {code_set + 20p} {vdd*(1 - (floor(code/32) - 2*floor(code/64)))})
vc6 code6 0 pwl(0 {vdd} {code_set} {vdd} {code_set + 20p} {vdd*(1 - (floor(code/64) - 2*floor(code/128)))})
vc7 code7 0 pwl(0 {vdd} {code_set} {vdd} {code_set + 20p} {vdd*(1 - (floor(code/128)))})
Xc0 code0 icp0 vdd 0 fixture_inverter
Xc1 code1 icp1 vdd 0 fixture_inverter
Xc2 code2 icp2 vdd 0 fixture_inverter
Xc3 code3 icp3 vdd 0 fixture_inverter
Xc4 code4 icp4 vdd 0 fixture_inverter
Xc5 code5 icp5 vdd 0 fixture_inverter
Xc6 code6 icp6 vdd 0 fixture_inverter
Xc7 code7 icp7 vdd 0 fixture_inverter

* BLOCK
Xpump up upb dn dnb en refen icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 vctrl nbias pbias vdd 0 pump
vctl vctrl 0 dc {vdd/2}
.tran 0.1n {stop} 0 0.1n

.control
* Current into vctrl from the close on, and the vctrl and dump levels just before it.
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let current = -i(vctl)
let held = v(vctrl)
let dump = v(xpump.dump)
wrdata pump_enable.txt current held dump
.endc
