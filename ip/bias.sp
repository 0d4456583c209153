.subckt bias en nbias pbias pload vdd vss

* ENABLE
NPI enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
NNI enb en vss vss nmos_lvt l=20n nfin=1 $ logic inverter

* BETA MULTIPLIER
NPA1 pgate pgate mid_pa vdd pmos_lvt l=20n nfin=2 $ 2.5 uA/fin, moderate inversion gm device
NPA2 mid_pa pgate vdd vdd pmos_lvt l=20n nfin=2 $ stacked as the mirrors are
NPB1 ngate pgate mid_pb vdd pmos_lvt l=20n nfin=8 $ K = 4 against NPA
NPB2 mid_pb pgate degen vdd pmos_lvt l=20n nfin=8 $ K = 4 against NPA
RB vdd degen {18k*rscale} $ sets the core current, 5 uA at tt
NNA1 pgate ngate mid_na vss nmos_lvt l=20n nfin=4 $ 1.25 uA/fin keeps the low-drain mirrors saturated
NNA2 mid_na ngate vss vss nmos_lvt l=20n nfin=4 $ 1.25 uA/fin
NNB1 ngate ngate mid_nb vss nmos_lvt l=20n nfin=4 $ matches NNA
NNB2 mid_nb ngate vss vss nmos_lvt l=20n nfin=4 $ matches NNA
CP pgate vdd {0.2p*cscale} $ keeps the core loop well damped
CN ngate vss {0.2p*cscale} $ keeps the core loop well damped

* START-UP
* The sense inverter reads nbias, which sits at 0.48 V once running, so its
* rvt stack sees only 0.22 V of gate drive and draws about 10 nA.
NPS1 start nbias mid_ps vdd pmos_rvt l=20n nfin=1 $ weak pull-up, leakage only when running
NPS2 mid_ps nbias vdd vdd pmos_rvt l=20n nfin=1 $ weak pull-up, leakage only when running
NNS start nbias vss vss nmos_lvt l=20n nfin=1 $ wins easily at nbias = 0.48 V
NNK pgate start mid_k vss nmos_lvt l=20n nfin=1 $ kick current well above the core's
NNKE mid_k en vss vss nmos_lvt l=20n nfin=1 $ no kick while disabled

* NBIAS REFERENCE
NPN1 nbias pgate mid_pn vdd pmos_lvt l=20n nfin=17 $ 8 x NPA plus one fin for the low drain voltage
NPN2 mid_pn pgate vdd vdd pmos_lvt l=20n nfin=17 $ 8 x NPA plus one fin for the low drain voltage
NND1 nbias nbias mid_nd vss nmos_lvt l=20n nfin=4 $ 10 uA/fin convention
NND2 mid_nd nbias vss vss nmos_lvt l=20n nfin=4 $ 10 uA/fin convention
CNB nbias vss {1p*cscale} $ bypass

* PBIAS REFERENCE
NNP1 pbias ngate mid_np vss nmos_lvt l=20n nfin=33 $ 8 x NNA plus one fin for the low drain voltage
NNP2 mid_np ngate vss vss nmos_lvt l=20n nfin=33 $ 8 x NNA plus one fin for the low drain voltage
NPD1 pbias pbias mid_pd vdd pmos_lvt l=20n nfin=4 $ 10 uA/fin convention
NPD2 mid_pd pbias vdd vdd pmos_lvt l=20n nfin=4 $ 10 uA/fin convention
CPB pbias vdd {1p*cscale} $ bypass

* LOAD BIAS
* The sink runs at only 0.1 V of drain voltage, below its knee, so pload is
* set by RL. Scale RL to move pload (about 13 kohm per 0.6 V of drop).
NNL1 pload ngate mid_nl vss nmos_lvt l=20n nfin=40 $ 50 uA at 1.25 uA/fin
NNL2 mid_nl ngate vss vss nmos_lvt l=20n nfin=40 $ 50 uA at 1.25 uA/fin
RL vdd pload {13k*rscale} $ pload = vdd - 0.60 V
CL pload vdd {10p*cscale} $ pload follows vdd at the ripple frequency

* DISABLE CLAMPS
NPE1 pgate en vdd vdd pmos_lvt l=20n nfin=1 $ holds the core off
NNE1 ngate enb vss vss nmos_lvt l=20n nfin=1 $ holds the core off
NNE2 nbias enb vss vss nmos_lvt l=20n nfin=2 $ discharges CNB
NPE2 pbias en vdd vdd pmos_lvt l=20n nfin=2 $ charges CPB
NPE3 pload en vdd vdd pmos_lvt l=20n nfin=2 $ charges CL

* WIRE LOADS
Cw_enb enb vss {0.15f*wire}
Cw_pgate pgate vss {0.15f*wire}
Cw_ngate ngate vss {0.15f*wire}
Cw_degen degen vss {0.15f*wire}
Cw_start start vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_pload pload vss {0.15f*wire}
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
Cw_mid_nl mid_nl vss {0.15f*wire}
.ends bias
