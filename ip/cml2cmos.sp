.subckt cml2cmos inp inn out nbias vdd vss

* INPUT PAIR
* Quadrature sets the pair size. sigma Vt = 30 mV/sqrt(512) = 1.33 mV per device, so the
* pair offset is 1.33 mV x sqrt(2) = 1.9 mV, and 1.9 mV/0.35 V = 5.4 mrad = 0.31 deg.
NM1 drain_n inp tail vss nmos_lvt l=20n nfin=512  $ mismatch budget, see above
NM2 drain_p inn tail vss nmos_lvt l=20n nfin=512  $ matched to NM1

* TAIL
NT1 tail nbias tail_mid vss nmos_lvt l=20n nfin=30  $ 300 uA at 10 uA per fin
NT2 tail_mid nbias vss vss nmos_lvt l=20n nfin=30  $ second device of the stack

* LOADS
* The drop is held to 0.18 V because the tail follows the higher input up to about
* 0.48 V, and a larger drop would push the conducting device out of saturation.
RN vdd drain_n {600*rscale}  $ matches RP, so both ring phases see the same load
RP vdd drain_p {600*rscale}  $ 0.18 V drop at 300 uA, 15 ps with the pair's drain load

* SELF-BIASED INVERTER
CC drain_p coupled {10f*cscale}  $ ten times the inverter's gate load, so little swing is lost
RF coupled stage {100k*rscale}  $ holds the input on the trip point, high-pass corner near 0.5 GHz
NP1 stage coupled vdd vdd pmos_lvt l=20n nfin=6  $ three times NN1 for the weaker PMOS, trip point 0.38 V
NN1 stage coupled vss vss nmos_lvt l=20n nfin=2  $ small, it idles at 17 uA on its trip point

* OUTPUT INVERTER
NP2 out stage vdd vdd pmos_lvt l=20n nfin=12  $ drives the 32-fin sampling switch in about 9 ps
NN2 out stage vss vss nmos_lvt l=20n nfin=4  $ a third of NP2, for a balanced duty cycle

* WIRE LOAD
Cw_tail tail vss {0.15f*wire}
Cw_tail_mid tail_mid vss {0.15f*wire}
Cw_drain_n drain_n vss {0.15f*wire}
Cw_drain_p drain_p vss {0.15f*wire}
Cw_coupled coupled vss {0.15f*wire}
Cw_stage stage vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends cml2cmos
