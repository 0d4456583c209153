.subckt window vctrl vlow vhigh en vdd vss

* ENABLE
NPEN enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter, static input
NNEN enb en vss vss nmos_lvt l=20n nfin=1 $ logic inverter, static input

* LADDER
* Same ratios as the preset ladder, so both end taps follow vdd (0.20 V and 0.50 V at
* 0.70 V). The 200 kohm keeps it at 3.5 uA. The switches are about 1% of the end
* resistors, so they are left out of R1 and R3.
NPLADT top enb vdd vdd pmos_lvt l=20n nfin=4 $ enable switch, a few hundred ohm
NNLADB bottom en vss vss nmos_lvt l=20n nfin=4 $ enable switch, a few hundred ohm
R1 top tap_high {57.14k*rscale} $ high tap at vdd - 0.20 V
R2 tap_high tap_low {85.72k*rscale} $ 3/7 of the ladder
R3 tap_low bottom {57.14k*rscale} $ low tap at 0.20 V

* BIAS
* About 1 uA through a resistor into an nmos diode, copied into a pmos diode for the
* low comparator's tail.
NPBS bias_top enb vdd vdd pmos_lvt l=20n nfin=1 $ enable switch, carries 1 uA
RB bias_top nbias {400k*rscale} $ about 1 uA over the corners' Vgs
NNBD nbias nbias vss vss nmos_lvt l=20n nfin=2 $ reference diode
NNBO nbias enb vss vss nmos_lvt l=20n nfin=1 $ parks nbias while disabled
NNBM pbias nbias vss vss nmos_lvt l=20n nfin=2 $ copies the reference into the pmos diode
NPBD pbias pbias vdd vdd pmos_lvt l=20n nfin=2 $ pmos reference diode
NPBO pbias en vdd vdd pmos_lvt l=20n nfin=1 $ parks pbias while disabled

* HIGH COMPARATOR
* An nmos pair, because the high tap leaves room for an nmos tail. The output side of
* the mirror gains one fin while vhigh is high, which sets the hysteresis. The switch
* gate follows the output through 1 ns of RC, because with a direct drive the snap
* through the hysteresis stopped ngspice with a time step too small.
NNHT tail_h nbias vss vss nmos_lvt l=20n nfin=4 $ tail, twice the reference
NNH1 mirror_h vctrl tail_h vss nmos_slvt l=20n nfin=4 $ input pair, slvt for headroom at ss
NNH2 out_h tap_high tail_h vss nmos_slvt l=20n nfin=4 $ input pair, matches NNH1
NPH1 mirror_h mirror_h vdd vdd pmos_lvt l=20n nfin=12 $ mirror, twelve fins make one fin a small step
NPH2 out_h mirror_h vdd vdd pmos_lvt l=20n nfin=12 $ mirror, matches NPH1
NPHH out_h mirror_h hyst_h vdd pmos_lvt l=20n nfin=1 $ hysteresis, a twelfth of the mirror
NPHS hyst_h hyst_gate_h vdd vdd pmos_lvt l=20n nfin=1 $ switches NPHH in while vhigh is high
NPH3 stage_h out_h vdd vdd pmos_lvt l=20n nfin=12 $ second stage, matches the mirror so it trips at balance
NNH3 stage_h nbias vss vss nmos_lvt l=20n nfin=2 $ second-stage sink, half the tail
CH3 stage_h vss {5f*cscale} $ without it a step through the threshold stopped ngspice
NPHN1 vhigh_n stage_h vdd vdd pmos_lvt l=20n nfin=2 $ NOR with enb, two-high stack
NPHN2 vhigh enb vhigh_n vdd pmos_lvt l=20n nfin=2 $ NOR with enb, two-high stack
NNHN1 vhigh stage_h vss vss nmos_lvt l=20n nfin=1 $ NOR with enb
NNHN2 vhigh enb vss vss nmos_lvt l=20n nfin=1 $ NOR with enb
NPHO vhighb vhigh vdd vdd pmos_lvt l=20n nfin=1 $ drives the hysteresis switch
NNHO vhighb vhigh vss vss nmos_lvt l=20n nfin=1 $ drives the hysteresis switch
RHG vhighb hyst_gate_h {100k*rscale} $ 1 ns with CHG
CHG hyst_gate_h vss {10f*cscale} $ 1 ns with RHG

* LOW COMPARATOR
* A pmos pair, because the low tap sits under an nmos threshold. The hysteresis is
* built as in the high comparator.
NPLT tail_l pbias vdd vdd pmos_lvt l=20n nfin=4 $ tail, twice the reference
NPL1 mirror_l vctrl tail_l vdd pmos_slvt l=20n nfin=4 $ input pair, slvt for headroom at ss
NPL2 out_l tap_low tail_l vdd pmos_slvt l=20n nfin=4 $ input pair, matches NPL1
NNL1 mirror_l mirror_l vss vss nmos_lvt l=20n nfin=12 $ mirror, twelve fins make one fin a small step
NNL2 out_l mirror_l vss vss nmos_lvt l=20n nfin=12 $ mirror, matches NNL1
NNLH out_l mirror_l hyst_l vss nmos_lvt l=20n nfin=1 $ hysteresis, a twelfth of the mirror
NNLS hyst_l hyst_gate_l vss vss nmos_lvt l=20n nfin=1 $ switches NNLH in while vlow is high
RLG vlow hyst_gate_l {100k*rscale} $ 1 ns with CLG
CLG hyst_gate_l vss {10f*cscale} $ 1 ns with RLG
NNL3 stage_l out_l vss vss nmos_lvt l=20n nfin=12 $ second stage, matches the mirror so it trips at balance
NPL3 stage_l pbias vdd vdd pmos_lvt l=20n nfin=2 $ second-stage source, half the tail
CL3 stage_l vss {5f*cscale} $ as CH3
NPLI stage_lb stage_l vdd vdd pmos_lvt l=20n nfin=1 $ restores the sense of vlow
NNLI stage_lb stage_l vss vss nmos_lvt l=20n nfin=1 $ restores the sense of vlow
NPLN1 vlow_n stage_lb vdd vdd pmos_lvt l=20n nfin=2 $ NOR with enb, two-high stack
NPLN2 vlow enb vlow_n vdd pmos_lvt l=20n nfin=2 $ NOR with enb, two-high stack
NNLN1 vlow stage_lb vss vss nmos_lvt l=20n nfin=1 $ NOR with enb
NNLN2 vlow enb vss vss nmos_lvt l=20n nfin=1 $ NOR with enb

* WIRE LOADS
Cw_enb enb vss {0.15f*wire}
Cw_top top vss {0.15f*wire}
Cw_bottom bottom vss {0.15f*wire}
Cw_tap_high tap_high vss {0.15f*wire}
Cw_tap_low tap_low vss {0.15f*wire}
Cw_bias_top bias_top vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
Cw_pbias pbias vss {0.15f*wire}
Cw_tail_h tail_h vss {0.15f*wire}
Cw_mirror_h mirror_h vss {0.15f*wire}
Cw_out_h out_h vss {0.15f*wire}
Cw_hyst_h hyst_h vss {0.15f*wire}
Cw_hyst_gate_h hyst_gate_h vss {0.15f*wire}
Cw_stage_h stage_h vss {0.15f*wire}
Cw_vhigh_n vhigh_n vss {0.15f*wire}
Cw_vhighb vhighb vss {0.15f*wire}
Cw_tail_l tail_l vss {0.15f*wire}
Cw_mirror_l mirror_l vss {0.15f*wire}
Cw_out_l out_l vss {0.15f*wire}
Cw_hyst_l hyst_l vss {0.15f*wire}
Cw_hyst_gate_l hyst_gate_l vss {0.15f*wire}
Cw_stage_l stage_l vss {0.15f*wire}
Cw_stage_lb stage_lb vss {0.15f*wire}
Cw_vlow_n vlow_n vss {0.15f*wire}
.ends window
