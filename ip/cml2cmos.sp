.subckt cml2cmos inp inn out nbias vdd vss

* INPUT PAIR
* Quadrature sets the pair size. sigma Vt = 30 mV/sqrt(512) = 1.33 mV per device, so the
* pair offset is 1.33 mV x sqrt(2) = 1.9 mV, and 1.9 mV/0.35 V = 5.4 mrad = 0.31 deg.
NM1 drain_n inp tail vss nmos_lvt l=20n nfin=512  $ mismatch budget, see above
NM2 drain_p inn tail vss nmos_lvt l=20n nfin=512  $ matched to NM1

* TAIL
NT1 tail nbias tail_mid vss nmos_lvt l=20n nfin=60  $ 600 uA at 10 uA per fin
NT2 tail_mid nbias vss vss nmos_lvt l=20n nfin=60  $ second device of the stack

* LOADS
* The drop is held to 0.18 V because the tail follows the higher input up to about
* 0.48 V, and a larger drop would push the conducting device out of saturation.
RN vdd drain_n {300*rscale}  $ matches RP, so both ring phases see the same load
RP vdd drain_p {300*rscale}  $ 0.18 V drop at 600 uA, twice the bandwidth of 600 Ohm at 300 uA

* SELF-BIASED INVERTER
* The clock's falling edge, where the switch samples, is the rise of stage, so NP1's
* drive and threshold set it. A one-sigma offset on NP1 moved the spacing 1.4 deg at 6
* fins and 0.4 deg at 48. At 96 fins it still moved 0.37 deg, as the larger gate load
* slowed the front end by as much as the offset fell.
CC drain_p coupled {40f*cscale}  $ ten times the inverter's gate load, so little swing is lost
RF coupled stage {15k*rscale}  $ high-pass corner near 0.27 GHz, settles within 2 ns of the start
NP1 stage coupled vdd vdd pmos_lvt l=20n nfin=48  $ 4.3 mV sigma and a fast rise at stage
NN1 stage coupled vss vss nmos_lvt l=20n nfin=16  $ a third of NP1, trip point 0.38 V

* OUTPUT INVERTER
NP2 out stage vdd vdd pmos_lvt l=20n nfin=48  $ three times NN2, for a balanced duty cycle
NN2 out stage vss vss nmos_lvt l=20n nfin=16  $ pulls the switch gate down, 7.5 mV sigma on that edge

* WIRE LOAD
Cw_tail tail vss {0.15f*wire}
Cw_tail_mid tail_mid vss {0.15f*wire}
Cw_drain_n drain_n vss {0.15f*wire}
Cw_drain_p drain_p vss {0.15f*wire}
Cw_coupled coupled vss {0.15f*wire}
Cw_stage stage vss {0.15f*wire}
Cw_out out vss {0.15f*wire}
.ends cml2cmos
