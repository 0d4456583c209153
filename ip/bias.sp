.subckt bias en quiet nbias pbias pload ntail vdd vss

* ENABLE
NPI enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
NNI enb en vss vss nmos_lvt l=20n nfin=1 $ logic inverter
NPQI bypass quiet vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
NNQI bypass quiet vss vss nmos_lvt l=20n nfin=1 $ logic inverter

* BETA MULTIPLIER
* Every stack is a self-cascode, a wide slvt device over the lvt one, so the core
* current moves about 0.08 /V with vdd where plain stacks moved 0.7 /V.
NPA1 pgate pgate mid_pa vdd pmos_slvt l=20n nfin=8 $ self-cascode top, four times the bottom
NPA2 mid_pa pgate vdd vdd pmos_lvt l=20n nfin=2 $ gm device, moderate inversion
NPB1 ngate pgate mid_pb vdd pmos_slvt l=20n nfin=32 $ self-cascode top
NPB2 mid_pb pgate degen vdd pmos_lvt l=20n nfin=8 $ K = 4 against NPA2
RB vdd degen {15k*rscale} $ sets the core current, 4 uA at tt
NNA1 pgate ngate mid_na vss nmos_slvt l=20n nfin=16 $ self-cascode top
NNA2 mid_na ngate vss vss nmos_lvt l=20n nfin=4 $ mirror bottom
NNB1 ngate ngate mid_nb vss nmos_slvt l=20n nfin=16 $ matches NNA1
NNB2 mid_nb ngate vss vss nmos_lvt l=20n nfin=4 $ matches NNA2
CP pgate vdd {0.2p*cscale} $ keeps the core loop well damped
CN ngate vss {0.2p*cscale} $ keeps the core loop well damped

* START-UP
NPS1 start nbias mid_ps vdd pmos_rvt l=20n nfin=1 $ weak pull-up, leakage only when running
NPS2 mid_ps nbias vdd vdd pmos_rvt l=20n nfin=1 $ weak pull-up, leakage only when running
NNS start nbias vss vss nmos_lvt l=20n nfin=1 $ wins easily once nbias is up
NNK pgate start mid_k vss nmos_lvt l=20n nfin=1 $ kick current well above the core's
NNKE mid_k en vss vss nmos_lvt l=20n nfin=1 $ no kick while disabled

* NBIAS REFERENCE
NPN1 nbias pgate mid_pn vdd pmos_slvt l=20n nfin=68 $ self-cascode top
NPN2 mid_pn pgate vdd vdd pmos_lvt l=20n nfin=17 $ 36 uA at tt, which gives the blocks on nbias the current they were sized at
NND1 nbias nbias mid_nd vss nmos_lvt l=20n nfin=4 $ 10 uA/fin convention of the divider, converters and pump
NND2 mid_nd nbias vss vss nmos_lvt l=20n nfin=4 $ 10 uA/fin convention
CNB nbias vss {1p*cscale} $ bypass

* PBIAS REFERENCE
NNP1 pbias ngate mid_np vss nmos_slvt l=20n nfin=132 $ self-cascode top
NNP2 mid_np ngate vss vss nmos_lvt l=20n nfin=33 $ 8 x NNA2 plus one fin
NPD1 pbias pbias mid_pd vdd pmos_lvt l=20n nfin=4 $ 10 uA/fin convention
NPD2 mid_pd pbias vdd vdd pmos_lvt l=20n nfin=4 $ 10 uA/fin convention
CPB pbias vdd {1p*cscale} $ bypass

* RING TAIL REFERENCE
* ntail feeds only the ring tails, which copy this diode exactly. At 2 uA a bottom
* fin it sits near 0.31 V at ss, so the mirror above keeps 0.35 V and stays saturated.
NPT1 ntail pgate mid_pt vdd pmos_slvt l=20n nfin=64 $ self-cascode top
NPT2 mid_pt pgate vdd vdd pmos_lvt l=20n nfin=16 $ 8 x NPA2, 32 uA at tt
NNT1 ntail ntail mid_nt vss nmos_slvt l=20n nfin=64 $ self-cascode top
NNT2 mid_nt ntail vss vss nmos_lvt l=20n nfin=16 $ 2 uA/fin, the ring tail density
CNT ntail vss {0.5p*cscale} $ bypass, small so ntail settles within a few ns

* LOAD BIAS
* pdiode is the gate of a diode that copies the ring's triode loads, hung from vdd,
* so the loads keep their source-gate voltage whatever vdd does. Its sink runs at the
* core's low density, which keeps it saturated with the 0.17 V left at ss, from a
* diode of its own. On ngate the sink's drain capacitance carried vdd's ripple into
* the core. RSQ and RSL degenerate the sink and its reference by the same drop, so the
* ratio holds while their own noise falls; the drop is kept small for the sink's headroom.
NPQ1 nload pgate mid_pq vdd pmos_slvt l=20n nfin=64 $ self-cascode top
NPQ2 mid_pq pgate vdd vdd pmos_lvt l=20n nfin=16 $ 8 x NPA2, 32 uA at tt
NNQ1 nload nload mid_nq vss nmos_slvt l=20n nfin=128 $ self-cascode top
NNQ2 mid_nq nload deg_q vss nmos_lvt l=20n nfin=32 $ 1 uA/fin, the core's density
RSQ deg_q vss {800*rscale} $ 26 mV at 32 uA, gm*R near 0.8
CNQ nload vss {5p*cscale} $ holds nload against the sink's drain capacitance
NNL1 pdiode nload mid_nl vss nmos_slvt l=20n nfin=960 $ self-cascode top
NNL2 mid_nl nload deg_l vss nmos_lvt l=20n nfin=240 $ 7.5 x NNQ2, 240 uA at tt
RSL deg_l vss {107*rscale} $ RSQ / 7.5, the same drop
NPL1 pdiode pdiode mid_pl vdd pmos_slvt l=20n nfin=44 $ 5.5 uA/fin, 0.42 V source-gate at tt and 0.49 V at ss
NPL2 mid_pl pdiode vdd vdd pmos_slvt l=20n nfin=44 $ stacked as the ring loads are

* LOAD BIAS FILTER
* The core's noise reaches pdiode about 60 times over, and the loop passes a control
* input's noise below its bandwidth only as f/fc, so the corner sits far below it.
* Only gates hang on pload, whose tunnelling current (about 2 nA at ss and 125 C) sets
* the resistor. NNF shorts RF until quiet rises, which in the loop is the pump enable,
* so the bias wait and the band search see pload settle in about 150 ns and not in RF*CF.
* Both its ends sit at one voltage once settled, so it leaks nothing.
RF pdiode pload {300k*rscale} $ 53 kHz with CF, 70 nV/rtHz of its own at 27 C
NNF pdiode bypass pload vss nmos_slvt l=20n nfin=16 $ pload within 2 mV 136 ns after enable at ss; small, so opening moves pload 0.02 mV
CF pload vdd {10p*cscale} $ filter capacitor to vdd, so pload follows the supply

* DISABLE CLAMPS
* NPE3 pulls the diode side up, where the diode's 1/gm swamps its leakage, and NPE4
* shorts RF while disabled so that CF charges at once. With its gate at vdd and both
* ends at one voltage NPE4 leaks nothing once enabled.
NPE1 pgate en vdd vdd pmos_lvt l=20n nfin=1 $ holds the core off
NNE1 ngate enb vss vss nmos_lvt l=20n nfin=1 $ holds the core off
NNE2 nbias enb vss vss nmos_lvt l=20n nfin=2 $ discharges CNB
NNE3 ntail enb vss vss nmos_lvt l=20n nfin=2 $ discharges CNT
NNE4 nload enb vss vss nmos_lvt l=20n nfin=2 $ discharges CNQ
NPE2 pbias en vdd vdd pmos_lvt l=20n nfin=2 $ charges CPB
NPE3 pdiode en vdd vdd pmos_lvt l=20n nfin=8 $ with NPE4, parks pload near vdd within 200 ns at ss
NPE4 pdiode en pload vdd pmos_lvt l=20n nfin=8 $ shorts RF while disabled

* WIRE LOADS
Cw_enb enb vss {0.15f*wire}
Cw_bypass bypass vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
Cw_ngate ngate vss {0.15f*wire}
Cw_degen degen vss {0.15f*wire}
Cw_start start vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_pload pload vss {0.15f*wire}
Cw_ntail ntail vss {0.15f*wire}
Cw_mid_pa mid_pa vss {0.15f*wire}
Cw_mid_pb mid_pb vss {0.15f*wire}
Cw_mid_na mid_na vss {0.15f*wire}
Cw_mid_nb mid_nb vss {0.15f*wire}
Cw_mid_ps mid_ps vss {0.15f*wire}
Cw_mid_k mid_k vss {0.15f*wire}
Cw_mid_pn mid_pn vss {0.15f*wire}
Cw_mid_nd mid_nd vss {0.15f*wire}
Cw_mid_np mid_np vss {0.15f*wire}
Cw_mid_pd mid_pd vss {0.15f*wire}
Cw_mid_pt mid_pt vss {0.15f*wire}
Cw_mid_nt mid_nt vss {0.15f*wire}
Cw_mid_nl mid_nl vss {0.15f*wire}
Cw_nload nload vss {0.15f*wire}
Cw_mid_pq mid_pq vss {0.15f*wire}
Cw_mid_nq mid_nq vss {0.15f*wire}
Cw_mid_pl mid_pl vss {0.15f*wire}
Cw_pdiode pdiode vss {0.15f*wire}
Cw_deg_q deg_q vss {0.15f*wire}
Cw_deg_l deg_l vss {0.15f*wire}
.ends bias
