pangolin-quad behavioural PLL loop

* LOOP FILTER AND PUMP
.param icp=100u
.param r1=7k
.param c1=9p
.param c2=0.3p
.param r3=5k
.param c3=0.32p
.param vdd=0.7

* VCO, DIVIDER, REFERENCE
.param f0=4.5g
.param v0=0.35
.param kvco=-2g
.param ndiv=18
.param fref=250meg
.param tref={1/fref}
.param tedge=20p
.param tdref=1n
.param tlead=200p
.param tdreset=80p

* logic level of a node against a threshold, 5 mV wide
.func above(x, threshold) {0.5*(1 + tanh((x - threshold)/5m))}

Vdd vdd 0 {vdd}

* REFERENCE
Vref refsrc 0 PULSE(0 {vdd} {tdref} {tedge} {tedge} {tref/2 - tedge} {tref})
Rref refsrc ref 1k
Cref ref 0 5f

* PFD
* Each input has a master-slave flip-flop with D tied high. Each latch node is a 2 fF
* capacitor driven by a 1 mS follower (2 ps time constant).
* The master closes above 0.45*vdd and the slave opens above 0.55*vdd. A latch holds
* any level, so overlapping enables on the falling clock would leave a partly set
* output that pumps until the next reset.
.func master(clock) {1 - above(clock, 0.45*vdd)}
.func slave(clock) {above(clock, 0.55*vdd)}
.func reset() {above(v(rst), vdd/2)}

Bup_master 0 up_master I = 1m*((1 - reset())*master(v(ref))*(vdd - v(up_master)) - reset()*v(up_master))
Cup_master up_master 0 2f
Bup 0 up I = 1m*((1 - reset())*slave(v(ref))*(v(up_master) - v(up)) - reset()*v(up))
Cup up 0 2f
Bdn_master 0 dn_master I = 1m*((1 - reset())*master(v(div))*(vdd - v(dn_master)) - reset()*v(dn_master))
Cdn_master dn_master 0 2f
Bdn 0 dn I = 1m*((1 - reset())*slave(v(div))*(v(dn_master) - v(dn)) - reset()*v(dn))
Cdn dn 0 2f

* reset path
* The AND of up and dn is delayed by a lossless line matched at both ends, which halves
* its level at rst. The line gives an exact delay and a reset pulse of the same width,
* whatever the edge shapes.
Bboth both 0 V = 2*vdd*above(v(up), vdd/2)*above(v(dn), vdd/2)
Rdrive both line 50
Tdelay line 0 rst 0 Z0=50 TD={tdreset}
Rterm rst 0 50

* CHARGE PUMP
Bsink vctrl 0 I = icp*v(up)/vdd
Bsource 0 vctrl I = icp*v(dn)/vdd

* LOOP FILTER
R1 vctrl nz {r1}
C1 nz vdd {c1}
C2 vctrl vdd {c2}
R3 vctrl vtune {r3}
C3 vtune vdd {c3}

* VCO
* Node ph holds the oscillator phase in cycles (1 V is one cycle).
Bphase 0 ph I = 1p*(f0 + kvco*(v(vtune) - v0))
Cphase ph 0 1p
Bvco vco 0 V = vdd/2*(1 + tanh(sin(2*pi*v(ph))/0.1))

* DIVIDER
Bdiv div 0 V = vdd/2*(1 + tanh(sin(2*pi*v(ph)/ndiv)/0.01))

* INITIAL STATE
* In lock at v0, with the divider edge tlead after the reference crossing. The reference
* crosses vdd/2 about 15 ps after tdref.
.ic v(vctrl)={v0} v(nz)={v0} v(vtune)={v0} v(up)=0 v(dn)=0 v(up_master)={vdd} v(dn_master)={vdd}
+ v(ph)={ndiv - f0*(tdref + 15p + tlead)}

.options method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 400n 0 2p
wrdata loop.txt v(ref) v(div) v(vctrl) v(vtune)
.endc

.end
