.subckt bias en quiet nbias pbias pload ntail vdd vss

* ENABLE
NPI enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
NNI enb en vss vss nmos_lvt l=20n nfin=1 $ logic inverter
NPQI bypass quiet vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
NNQI bypass quiet vss vss nmos_lvt l=20n nfin=1 $ logic inverter

* BETA MULTIPLIER
* Every stack is a self-cascode, a wide slvt device over the lvt one, so the core
* current moves little with vdd where plain stacks moved 0.7 /V.
* The core's current follows the gate-source difference across RB, so each core device's
* threshold offset is multiplied onto every current. The gm devices run deep in weak
* inversion with K = 16, which gives about 95 mV across RB, and every device is wide.
* RPA and the matching 400 ohm inside RB degenerate pgate's mirrors without moving the
* core's balance, and RNA and RNB degenerate its nmos mirror.
NPA1 pgate pgate mid_pa vdd pmos_slvt l=20n nfin=2048 $ self-cascode top, four times the bottom
NPA2 mid_pa pgate deg_pa vdd pmos_lvt l=20n nfin=512 $ gm device, 1.3 mV sigma Vt, 0.15 uA/fin
RPA vdd deg_pa {400*rscale} $ 30 mV at tt
NPB1 ngate pgate mid_pb vdd pmos_slvt l=20n nfin=32768 $ self-cascode top, four times the bottom
NPB2 mid_pb pgate degen vdd pmos_lvt l=20n nfin=8192 $ K = 16 against NPA2
RB vdd degen {1461*rscale} $ 1061 ohm sets the core current, 75 uA at tt, and 400 ohm matches RPA
NNA1 pgate ngate mid_na vss nmos_slvt l=20n nfin=4096 $ self-cascode top
NNA2 mid_na ngate deg_na vss nmos_lvt l=20n nfin=1024 $ mirror bottom, 0.9 mV sigma Vt
RNA deg_na vss {1250*rscale} $ 94 mV at tt, thirds the mirror's offset
NNB1 ngate ngate mid_nb vss nmos_slvt l=20n nfin=4096 $ matches NNA1
NNB2 mid_nb ngate deg_nb vss nmos_lvt l=20n nfin=1024 $ matches NNA2
RNB deg_nb vss {1250*rscale} $ matches RNA
CP pgate vdd {3.2p*cscale} $ keeps the core loop well damped, scaled with the core's current
CN ngate vss {3.2p*cscale} $ keeps the core loop well damped, scaled with the core's current

* START-UP
NPS1 start nbias mid_ps vdd pmos_rvt l=20n nfin=1 $ weak pull-up, leakage only when running
NPS2 mid_ps nbias vdd vdd pmos_rvt l=20n nfin=1 $ weak pull-up, leakage only when running
NNS start nbias vss vss nmos_lvt l=20n nfin=1 $ wins easily once nbias is up
NNK pgate start mid_k vss nmos_lvt l=20n nfin=16 $ kick current well above the core's
NNKE mid_k en vss vss nmos_lvt l=20n nfin=16 $ no kick while disabled

* NBIAS REFERENCE
NPN1 nbias pgate mid_pn vdd pmos_slvt l=20n nfin=1080 $ self-cascode top
NPN2 mid_pn pgate deg_pn vdd pmos_lvt l=20n nfin=270 $ NPA2's density, 36 uA at tt for the blocks on nbias
RPN vdd deg_pn {758*rscale} $ RPA's drop
NND1 nbias nbias mid_nd vss nmos_lvt l=20n nfin=4 $ 10 uA/fin convention of the divider, converters and pump
NND2 mid_nd nbias vss vss nmos_lvt l=20n nfin=4 $ 10 uA/fin convention
CNB nbias vss {1p*cscale} $ bypass

* PBIAS REFERENCE
NNP1 pbias ngate mid_np vss nmos_slvt l=20n nfin=2140 $ self-cascode top
NNP2 mid_np ngate deg_np vss nmos_lvt l=20n nfin=535 $ NNA2's density, 37 uA at tt
RNP deg_np vss {2393*rscale} $ RNA's drop
NPD1 pbias pbias mid_pd vdd pmos_lvt l=20n nfin=4 $ 10 uA/fin convention
NPD2 mid_pd pbias vdd vdd pmos_lvt l=20n nfin=4 $ 10 uA/fin convention
CPB pbias vdd {1p*cscale} $ bypass

* RING TAIL REFERENCE
* ntail feeds only the swing control's amplifier tail. At 2 uA a bottom fin it sits
* near 0.31 V at ss, so the mirror above keeps 0.35 V and stays saturated.
NPT1 ntail pgate mid_pt vdd pmos_slvt l=20n nfin=960 $ self-cascode top
NPT2 mid_pt pgate deg_pt vdd pmos_lvt l=20n nfin=240 $ NPA2's density, 32 uA at tt
RPT vdd deg_pt {853*rscale} $ RPA's drop
NNT1 ntail ntail mid_nt vss nmos_slvt l=20n nfin=64 $ self-cascode top
NNT2 mid_nt ntail vss vss nmos_lvt l=20n nfin=16 $ 2 uA/fin, the ring tail density
CNT ntail vss {0.5p*cscale} $ bypass, small so ntail settles within a few ns

* LOAD BIAS
* pdiode is the gate of a diode that copies the ring's triode loads, hung from vdd,
* so the loads keep their source-gate voltage whatever vdd does. Its sink runs at a
* low density, which keeps it saturated with the 0.17 V left at ss, from a diode of
* its own. On ngate the sink's drain capacitance carried vdd's ripple into the core.
* RSQ and RSL degenerate the sink and its reference by the same drop, so the ratio
* holds while their noise and offsets fall; the drop is kept small for the sink's headroom.
* The ring's frequency moves about 0.35% for each mV on pload, so every device
* between the core and pdiode is wide.
NPQ1 nload pgate mid_pq vdd pmos_slvt l=20n nfin=4096 $ self-cascode top
NPQ2 mid_pq pgate deg_pq vdd pmos_lvt l=20n nfin=1024 $ 2 x NPA2, 150 uA at tt
RPQ vdd deg_pq {200*rscale} $ RPA's drop
NNQ1 nload nload mid_nq vss nmos_slvt l=20n nfin=2048 $ self-cascode top
NNQ2 mid_nq nload deg_q vss nmos_lvt l=20n nfin=512 $ 0.3 uA/fin, 1.3 mV sigma Vt
RSQ deg_q vss {200*rscale} $ 30 mV at tt
CNQ nload vss {5p*cscale} $ holds nload against the sink's drain capacitance
NNL1 pdiode nload mid_nl vss nmos_slvt l=20n nfin=3840 $ self-cascode top
NNL2 mid_nl nload deg_l vss nmos_lvt l=20n nfin=960 $ 1.875 x NNQ2, 286 uA at tt
RSL deg_l vss {107*rscale} $ RSQ / 1.875, the same drop
NPL1 pdiode pdiode mid_pl vdd pmos_slvt l=20n nfin=44 $ 6.5 uA/fin, 0.41 V source-gate at tt and 0.48 V at ss
NPL2 mid_pl pdiode vdd vdd pmos_slvt l=20n nfin=44 $ stacked as the ring loads are
* RSV's current grows with vdd, so pload's source-gate voltage rises about 28 mV/V with vdd,
* as it did with the earlier core. The ring slows with vdd at a fixed bias, and this offsets it.
RSV pdiode sv {28.6k*rscale} $ 10 uA at tt
NNSV sv en vss vss nmos_lvt l=20n nfin=16 $ opens RSV while disabled; about 1% of RSV when on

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
NPE1 pgate en vdd vdd pmos_lvt l=20n nfin=4 $ holds the core off against the wide devices' leakage at ss
NNE1 ngate enb vss vss nmos_lvt l=20n nfin=4 $ holds the core off against the wide devices' leakage at ss
NNE2 nbias enb vss vss nmos_lvt l=20n nfin=16 $ discharges CNB, and holds nbias within 1 mV of vss against NPN's leakage at ss
NNE3 ntail enb vss vss nmos_lvt l=20n nfin=8 $ discharges CNT against NPT's leakage
NNE4 nload enb vss vss nmos_lvt l=20n nfin=8 $ discharges CNQ against NPQ's leakage
NPE2 pbias en vdd vdd pmos_lvt l=20n nfin=16 $ charges CPB, and holds pbias within 1 mV of vdd against NNP's leakage at ss
NPE3 pdiode en vdd vdd pmos_lvt l=20n nfin=48 $ with NPE4, parks pload near vdd within 200 ns at ss, against NNL's leakage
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
Cw_deg_pa deg_pa vss {0.15f*wire}
Cw_deg_na deg_na vss {0.15f*wire}
Cw_deg_nb deg_nb vss {0.15f*wire}
Cw_deg_pn deg_pn vss {0.15f*wire}
Cw_deg_np deg_np vss {0.15f*wire}
Cw_deg_pt deg_pt vss {0.15f*wire}
Cw_deg_pq deg_pq vss {0.15f*wire}
Cw_sv sv vss {0.15f*wire}
.ends bias
