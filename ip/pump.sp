.subckt pump up upb dn dnb en refen icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 vctrl nbias pbias vdd vss

* ENABLES
* The references, slices and dump buffer come up with the bias (refen), so the
* current has settled long before the loop closes. en moves only the steering.
NPRI refenb refen vdd vdd pmos_lvt l=20n nfin=1 $ static
NNRI refenb refen vss vss nmos_lvt l=20n nfin=1 $ static
NPI enb en vdd vdd pmos_lvt l=20n nfin=4 $ drives the steering gates' enable stacks
NNI enb en vss vss nmos_lvt l=20n nfin=4 $ drives the steering gates' enable stacks

* UNIT REFERENCE
* A two-stage amplifier holds 2/7 of vdd, the ladder's end-tap share, across
* RREF, and the sink's diode takes that current. The unit is then a fixed share
* of vdd/R, so Icp R1 / vdd stays put with the passives, the process and the
* temperature. A single stage left up to 7 mV of offset at the temperature ends,
* because the pass gate sits two gate drops above ground and the load diode one
* below vdd. The second stage is a scaled copy of the load, so the first stage's
* output rests at its diode's level and the systematic offset cancels.
NPDS vdiv refenb vdd vdd pmos_lvt l=20n nfin=8 $ about 1 kohm against 350 kohm, 0.1% on the share
RDT vdiv share {100k*rscale} $ 2/7 of the divider, 1.9 uA
RDB share vss {250k*rscale} $ 5/7 of the divider
RREF vdd rtop {10k*rscale} $ 0.2 V across it gives 20 uA at tt
NNGN nbias refen nfeed vss nmos_lvt l=20n nfin=1 $ enable in the gate line costs no headroom
NPGN nbias refenb nfeed vdd pmos_lvt l=20n nfin=1 $ enable in the gate line costs no headroom
NNGD nfeed refenb vss vss nmos_lvt l=20n nfin=1 $ amplifier off
NNF1 tail_r nfeed mid_nf vss nmos_lvt l=20n nfin=1 $ 10 uA at the nbias density
NNF2 mid_nf nfeed vss vss nmos_lvt l=20n nfin=1 $ 10 uA at the nbias density
NNAS amp_d share tail_r vss nmos_lvt l=20n nfin=8 $ lvt keeps the tail low, under the outputs
NNAR amp_o rtop tail_r vss nmos_lvt l=20n nfin=8 $ matches NNAS
NPAD amp_d amp_d vdd vdd pmos_lvt l=20n nfin=4 $ mirror load
NPAO amp_o amp_d vdd vdd pmos_lvt l=20n nfin=4 $ mirror load, output side
NPAH amp_o refen vdd vdd pmos_lvt l=20n nfin=1 $ second stage off while disabled
NPDH amp_d refen vdd vdd pmos_lvt l=20n nfin=1 $ no floating node while disabled
NPG gate_r amp_o vdd vdd pmos_lvt l=20n nfin=8 $ twice the load at twice its current
NNG1 gate_r nfeed mid_ng vss nmos_lvt l=20n nfin=1 $ 10 uA, as the tail
NNG2 mid_ng nfeed vss vss nmos_lvt l=20n nfin=1 $ 10 uA, as the tail
RZ amp_o comp_r {5k*rscale} $ near 1/gm of NPG, moves the zero into the left half plane
CC comp_r gate_r {0.2p*cscale} $ about 80 MHz unity gain
NNPS rtop gate_r nref vss nmos_lvt l=20n nfin=16 $ pass device
NNPO gate_r refenb vss vss nmos_lvt l=20n nfin=1 $ pass device off while disabled

* LOCAL REFERENCES
* The slices run at 0.83 uA a bottom fin, one fin a code step. Each is a
* self-cascode (slvt over lvt, four to one), which stays saturated down to
* 0.13 V and holds the current flat over the control window. The density is
* four times what flatness alone needs, because the top devices' drains are the
* switched nodes, and charge on them is lost from vctrl (Design failures,
* "Pump charge lost while vctrl moves").
NNR1 nref nref mid_nr vss nmos_slvt l=20n nfin=96 $ 4 x the bottom device
NNR2 mid_nr nref vss vss nmos_lvt l=20n nfin=24 $ 20 uA, 24 units; a unit under 3% of the lowest trimmed Icp
NNRE nref refenb vss vss nmos_lvt l=20n nfin=1 $ holds the sink off
NNKC pref rtop kc vss nmos_lvt l=20n nfin=16 $ cascode, holds the copy's drain near nref
NNK1 kc nref mid_nk vss nmos_slvt l=20n nfin=96 $ copy of NNR
NNK2 mid_nk nref vss vss nmos_lvt l=20n nfin=24 $ copy of NNR
NPR1 pref pref mid_pr vdd pmos_slvt l=20n nfin=96 $ 4 x the bottom device
NPR2 mid_pr pref vdd vdd pmos_lvt l=20n nfin=24 $ matches NNK; a 3% trim here left dn 3.5% under up at tt
NPRE pref refen vdd vdd pmos_lvt l=20n nfin=1 $ holds the source off

* GATE LINE BYPASS
* Every top device hangs on nref or pref, whose Cgd couples each step of vctrl
* into the line. Without these the coupled step cut the current of the side
* that was on by a third at ss.
CBN nref vss {2p*cscale} $ coupling under 1% of a vctrl step
CBP pref vdd {2p*cscale} $ coupling under 1% of a vctrl step

* CODE INVERTERS
NPC0 icpb0 icp0 vdd vdd pmos_lvt l=20n nfin=1 $ static
NNC0 icpb0 icp0 vss vss nmos_lvt l=20n nfin=1 $ static
NPC1 icpb1 icp1 vdd vdd pmos_lvt l=20n nfin=1 $ static
NNC1 icpb1 icp1 vss vss nmos_lvt l=20n nfin=1 $ static
NPC2 icpb2 icp2 vdd vdd pmos_lvt l=20n nfin=1 $ static
NNC2 icpb2 icp2 vss vss nmos_lvt l=20n nfin=1 $ static
NPC3 icpb3 icp3 vdd vdd pmos_lvt l=20n nfin=1 $ static
NNC3 icpb3 icp3 vss vss nmos_lvt l=20n nfin=1 $ static
NPC4 icpb4 icp4 vdd vdd pmos_lvt l=20n nfin=1 $ static
NNC4 icpb4 icp4 vss vss nmos_lvt l=20n nfin=1 $ static
NPC5 icpb5 icp5 vdd vdd pmos_lvt l=20n nfin=1 $ static
NNC5 icpb5 icp5 vss vss nmos_lvt l=20n nfin=1 $ static
NPC6 icpb6 icp6 vdd vdd pmos_lvt l=20n nfin=1 $ static
NNC6 icpb6 icp6 vss vss nmos_lvt l=20n nfin=1 $ static
NPC7 icpb7 icp7 vdd vdd pmos_lvt l=20n nfin=1 $ static
NNC7 icpb7 icp7 vss vss nmos_lvt l=20n nfin=1 $ static

* SLICE GATE SELECT
NNT0 nref icp0 ngate0 vss nmos_lvt l=20n nfin=1 $ static, no current
NPT0 nref icpb0 ngate0 vdd pmos_lvt l=20n nfin=1 $ static, no current
NNO0 ngate0 icpb0 vss vss nmos_lvt l=20n nfin=1 $ slice off
NNS0 pref icp0 pgate0 vss nmos_lvt l=20n nfin=1 $ static, no current
NPS0 pref icpb0 pgate0 vdd pmos_lvt l=20n nfin=1 $ static, no current
NPO0 pgate0 icp0 vdd vdd pmos_lvt l=20n nfin=1 $ slice off
NNT1 nref icp1 ngate1 vss nmos_lvt l=20n nfin=1 $ static, no current
NPT1 nref icpb1 ngate1 vdd pmos_lvt l=20n nfin=1 $ static, no current
NNO1 ngate1 icpb1 vss vss nmos_lvt l=20n nfin=1 $ slice off
NNS1 pref icp1 pgate1 vss nmos_lvt l=20n nfin=1 $ static, no current
NPS1 pref icpb1 pgate1 vdd pmos_lvt l=20n nfin=1 $ static, no current
NPO1 pgate1 icp1 vdd vdd pmos_lvt l=20n nfin=1 $ slice off
NNT2 nref icp2 ngate2 vss nmos_lvt l=20n nfin=1 $ static, no current
NPT2 nref icpb2 ngate2 vdd pmos_lvt l=20n nfin=1 $ static, no current
NNO2 ngate2 icpb2 vss vss nmos_lvt l=20n nfin=1 $ slice off
NNS2 pref icp2 pgate2 vss nmos_lvt l=20n nfin=1 $ static, no current
NPS2 pref icpb2 pgate2 vdd pmos_lvt l=20n nfin=1 $ static, no current
NPO2 pgate2 icp2 vdd vdd pmos_lvt l=20n nfin=1 $ slice off
NNT3 nref icp3 ngate3 vss nmos_lvt l=20n nfin=1 $ static, no current
NPT3 nref icpb3 ngate3 vdd pmos_lvt l=20n nfin=1 $ static, no current
NNO3 ngate3 icpb3 vss vss nmos_lvt l=20n nfin=1 $ slice off
NNS3 pref icp3 pgate3 vss nmos_lvt l=20n nfin=1 $ static, no current
NPS3 pref icpb3 pgate3 vdd pmos_lvt l=20n nfin=1 $ static, no current
NPO3 pgate3 icp3 vdd vdd pmos_lvt l=20n nfin=1 $ slice off
NNT4 nref icp4 ngate4 vss nmos_lvt l=20n nfin=1 $ static, no current
NPT4 nref icpb4 ngate4 vdd pmos_lvt l=20n nfin=1 $ static, no current
NNO4 ngate4 icpb4 vss vss nmos_lvt l=20n nfin=1 $ slice off
NNS4 pref icp4 pgate4 vss nmos_lvt l=20n nfin=1 $ static, no current
NPS4 pref icpb4 pgate4 vdd pmos_lvt l=20n nfin=1 $ static, no current
NPO4 pgate4 icp4 vdd vdd pmos_lvt l=20n nfin=1 $ slice off
NNT5 nref icp5 ngate5 vss nmos_lvt l=20n nfin=1 $ static, no current
NPT5 nref icpb5 ngate5 vdd pmos_lvt l=20n nfin=1 $ static, no current
NNO5 ngate5 icpb5 vss vss nmos_lvt l=20n nfin=1 $ slice off
NNS5 pref icp5 pgate5 vss nmos_lvt l=20n nfin=1 $ static, no current
NPS5 pref icpb5 pgate5 vdd pmos_lvt l=20n nfin=1 $ static, no current
NPO5 pgate5 icp5 vdd vdd pmos_lvt l=20n nfin=1 $ slice off
NNT6 nref icp6 ngate6 vss nmos_lvt l=20n nfin=1 $ static, no current
NPT6 nref icpb6 ngate6 vdd pmos_lvt l=20n nfin=1 $ static, no current
NNO6 ngate6 icpb6 vss vss nmos_lvt l=20n nfin=1 $ slice off
NNS6 pref icp6 pgate6 vss nmos_lvt l=20n nfin=1 $ static, no current
NPS6 pref icpb6 pgate6 vdd pmos_lvt l=20n nfin=1 $ static, no current
NPO6 pgate6 icp6 vdd vdd pmos_lvt l=20n nfin=1 $ slice off
NNT7 nref icp7 ngate7 vss nmos_lvt l=20n nfin=1 $ static, no current
NPT7 nref icpb7 ngate7 vdd pmos_lvt l=20n nfin=1 $ static, no current
NNO7 ngate7 icpb7 vss vss nmos_lvt l=20n nfin=1 $ slice off
NNS7 pref icp7 pgate7 vss nmos_lvt l=20n nfin=1 $ static, no current
NPS7 pref icpb7 pgate7 vdd pmos_lvt l=20n nfin=1 $ static, no current
NPO7 pgate7 icp7 vdd vdd pmos_lvt l=20n nfin=1 $ slice off

* SINK SLICES
NNX1 sink nref mid_nx vss nmos_slvt l=20n nfin=96 $ fixed 20 uA, 24 units, the trim's floor
NNX2 mid_nx nref vss vss nmos_lvt l=20n nfin=24 $ fixed 20 uA
NNB0A sink nref mid_nb0 vss nmos_slvt l=20n nfin=4 $ 0.83 uA, top on the bypassed line
NNB0B mid_nb0 ngate0 vss vss nmos_lvt l=20n nfin=1 $ 0.83 uA, switched by the code
NNB1A sink nref mid_nb1 vss nmos_slvt l=20n nfin=8 $ 1.7 uA, top on the bypassed line
NNB1B mid_nb1 ngate1 vss vss nmos_lvt l=20n nfin=2 $ 1.7 uA, switched by the code
NNB2A sink nref mid_nb2 vss nmos_slvt l=20n nfin=16 $ 3.3 uA, top on the bypassed line
NNB2B mid_nb2 ngate2 vss vss nmos_lvt l=20n nfin=4 $ 3.3 uA, switched by the code
NNB3A sink nref mid_nb3 vss nmos_slvt l=20n nfin=32 $ 6.7 uA, top on the bypassed line
NNB3B mid_nb3 ngate3 vss vss nmos_lvt l=20n nfin=8 $ 6.7 uA, switched by the code
NNB4A sink nref mid_nb4 vss nmos_slvt l=20n nfin=64 $ 13 uA, top on the bypassed line
NNB4B mid_nb4 ngate4 vss vss nmos_lvt l=20n nfin=16 $ 13 uA, switched by the code
NNB5A sink nref mid_nb5 vss nmos_slvt l=20n nfin=128 $ 27 uA, top on the bypassed line
NNB5B mid_nb5 ngate5 vss vss nmos_lvt l=20n nfin=32 $ 27 uA, switched by the code
NNB6A sink nref mid_nb6 vss nmos_slvt l=20n nfin=256 $ 53 uA, top on the bypassed line
NNB6B mid_nb6 ngate6 vss vss nmos_lvt l=20n nfin=64 $ 53 uA, switched by the code
NNB7A sink nref mid_nb7 vss nmos_slvt l=20n nfin=512 $ 107 uA, top on the bypassed line
NNB7B mid_nb7 ngate7 vss vss nmos_lvt l=20n nfin=128 $ 107 uA, switched by the code

* SOURCE SLICES
NPX1 source pref mid_px vdd pmos_slvt l=20n nfin=96 $ fixed 20 uA, 24 units, the trim's floor
NPX2 mid_px pref vdd vdd pmos_lvt l=20n nfin=24 $ fixed 20 uA
NPB0A source pref mid_pb0 vdd pmos_slvt l=20n nfin=4 $ 0.83 uA, top on the bypassed line
NPB0B mid_pb0 pgate0 vdd vdd pmos_lvt l=20n nfin=1 $ 0.83 uA, switched by the code
NPB1A source pref mid_pb1 vdd pmos_slvt l=20n nfin=8 $ 1.7 uA, top on the bypassed line
NPB1B mid_pb1 pgate1 vdd vdd pmos_lvt l=20n nfin=2 $ 1.7 uA, switched by the code
NPB2A source pref mid_pb2 vdd pmos_slvt l=20n nfin=16 $ 3.3 uA, top on the bypassed line
NPB2B mid_pb2 pgate2 vdd vdd pmos_lvt l=20n nfin=4 $ 3.3 uA, switched by the code
NPB3A source pref mid_pb3 vdd pmos_slvt l=20n nfin=32 $ 6.7 uA, top on the bypassed line
NPB3B mid_pb3 pgate3 vdd vdd pmos_lvt l=20n nfin=8 $ 6.7 uA, switched by the code
NPB4A source pref mid_pb4 vdd pmos_slvt l=20n nfin=64 $ 13 uA, top on the bypassed line
NPB4B mid_pb4 pgate4 vdd vdd pmos_lvt l=20n nfin=16 $ 13 uA, switched by the code
NPB5A source pref mid_pb5 vdd pmos_slvt l=20n nfin=128 $ 27 uA, top on the bypassed line
NPB5B mid_pb5 pgate5 vdd vdd pmos_lvt l=20n nfin=32 $ 27 uA, switched by the code
NPB6A source pref mid_pb6 vdd pmos_slvt l=20n nfin=256 $ 53 uA, top on the bypassed line
NPB6B mid_pb6 pgate6 vdd vdd pmos_lvt l=20n nfin=64 $ 53 uA, switched by the code
NPB7A source pref mid_pb7 vdd pmos_slvt l=20n nfin=512 $ 107 uA, top on the bypassed line
NPB7B mid_pb7 pgate7 vdd vdd pmos_lvt l=20n nfin=128 $ 107 uA, switched by the code

* STEERING DRIVE
* Every switch gate comes through a gate with the enable. While en is low the
* switches on vctrl stay off and the dump switches on, whatever up and dn do,
* so the dump-side gates are the other type. Each pull-up and pull-down is
* sized to the strength of its partner's, so the crossing of each pair stays
* as the detector sets it.
NPUE mid_pue enb vdd vdd pmos_lvt l=20n nfin=32 $ two-high stack as strong as the detector's 16-fin driver
NPUI gate_up upb mid_pue vdd pmos_lvt l=20n nfin=32 $ two-high stack as strong as the detector's 16-fin driver
NNUI gate_up upb vss vss nmos_lvt l=20n nfin=16 $ as the detector's driver
NNUP gate_up enb vss vss nmos_lvt l=20n nfin=2 $ holds the line, no edge to drive
NPBI gate_upb up vdd vdd pmos_lvt l=20n nfin=16 $ as strong as gate_up's two-high pull-up
NPBP gate_upb en vdd vdd pmos_lvt l=20n nfin=2 $ holds the dump side on, no edge to drive
NNBI gate_upb up mid_nbe vss nmos_lvt l=20n nfin=32 $ two-high stack as strong as gate_up's pull-down
NNBE mid_nbe en vss vss nmos_lvt l=20n nfin=32 $ two-high stack as strong as gate_up's pull-down
NNDE mid_nde en vss vss nmos_lvt l=20n nfin=32 $ two-high stack as strong as the detector's 16-fin driver
NNDI gate_dnb dn mid_nde vss nmos_lvt l=20n nfin=32 $ two-high stack as strong as the detector's 16-fin driver
NPDI gate_dnb dn vdd vdd pmos_lvt l=20n nfin=16 $ as the detector's driver
NPDP gate_dnb en vdd vdd pmos_lvt l=20n nfin=2 $ holds the line, no edge to drive
NPFE mid_pfe enb vdd vdd pmos_lvt l=20n nfin=32 $ two-high stack as strong as gate_dnb's pull-up
NPFI gate_dn dnb mid_pfe vdd pmos_lvt l=20n nfin=32 $ two-high stack as strong as gate_dnb's pull-up
NNFI gate_dn dnb vss vss nmos_lvt l=20n nfin=16 $ as strong as gate_dnb's two-high pull-down
NNFP gate_dn enb vss vss nmos_lvt l=20n nfin=2 $ holds the dump side on, no edge to drive

* STEERING
NNU sink gate_up vctrl vss nmos_slvt l=20n nfin=96 $ keeps the drop small at the low end
NNUB sink gate_upb dump vss nmos_slvt l=20n nfin=96 $ matches NNU
NPD source gate_dnb vctrl vdd pmos_slvt l=20n nfin=96 $ keeps the drop small at the high end
NPDB source gate_dn dump vdd pmos_slvt l=20n nfin=96 $ matches NPD

* PARKING
* Until the loop closes both sides run into the dump at the current that they
* will deliver, as between pulses. The sink and source then sit at vctrl's
* level, so the off switches on vctrl see no drain voltage and leak little.

* DUMP BUFFER
* A two-stage amplifier in unity gain holds the dump node at vctrl, so each
* current source's drain stays at vctrl's level when its switch changes side,
* and it takes the idle difference of the two sides (a few uA at the window's
* ends). The slvt input pair runs at a low density, which keeps its tail
* saturated at the low end tap at ff and the pair itself at the high end. The
* output sinks only its 20 uA standing current, so a side held on for long
* drives the dump to vdd.
NPBT1 nbuf pref mid_pbt vdd pmos_slvt l=20n nfin=12 $ copy of NPR, 2.5 uA
NPBT2 mid_pbt pref vdd vdd pmos_lvt l=20n nfin=3 $ copy of NPR, 2.5 uA
NNBD nbuf nbuf vss vss nmos_slvt l=20n nfin=8 $ half the tail's fins
NNBT tail nbuf vss vss nmos_slvt l=20n nfin=16 $ 5 uA, one device to keep its headroom
NNBA first_d dump tail vss nmos_slvt l=20n nfin=32 $ 0.075 uA/fin leaves the tail 60 mV at 0.20 V at ff
NNBB first vctrl tail vss nmos_slvt l=20n nfin=32 $ matches NNBA
NPBA1 first_d first_d mid_pba vdd pmos_slvt l=20n nfin=32 $ NPBO's density, so the pair balances with no load
NPBA2 mid_pba first_d vdd vdd pmos_lvt l=20n nfin=8 $ NPBO's density, so the pair balances with no load
NPBB1 first first_d mid_pbb vdd pmos_slvt l=20n nfin=32 $ matches NPBA
NPBB2 mid_pbb first_d vdd vdd pmos_lvt l=20n nfin=8 $ matches NPBA
NPBO1 dump first mid_pbo vdd pmos_slvt l=20n nfin=264 $ 20 uA against NNBO at NPBA's density
NPBO2 mid_pbo first vdd vdd pmos_lvt l=20n nfin=66 $ 20 uA against NNBO at NPBA's density
NNBO1 dump nref mid_nbo vss nmos_slvt l=20n nfin=96 $ copy of NNR, 20 uA
NNBO2 mid_nbo nref vss vss nmos_lvt l=20n nfin=24 $ copy of NNR, 20 uA
NPBH first refen vdd vdd pmos_lvt l=20n nfin=1 $ holds the output device off while disabled
RBZ first comp {3k*rscale} $ moves the Miller zero into the left half plane
CBC comp dump {0.5p*cscale} $ 23 to 52 MHz closed loop over the corners, no peaking
CD dump vss {1p*cscale} $ holds the dump ripple of an 80 ps pulse near 10 mV

* WIRE LOADS
Cw_enb enb vss {0.15f*wire}
Cw_refenb refenb vss {0.15f*wire}
Cw_vdiv vdiv vss {0.15f*wire}
Cw_share share vss {0.15f*wire}
Cw_rtop rtop vss {0.15f*wire}
Cw_nfeed nfeed vss {0.15f*wire}
Cw_mid_nf mid_nf vss {0.15f*wire}
Cw_tail_r tail_r vss {0.15f*wire}
Cw_amp_d amp_d vss {0.15f*wire}
Cw_amp_o amp_o vss {0.15f*wire}
Cw_gate_r gate_r vss {0.15f*wire}
Cw_mid_ng mid_ng vss {0.15f*wire}
Cw_comp_r comp_r vss {0.15f*wire}
Cw_pref pref vss {0.15f*wire}
Cw_mid_pr mid_pr vss {0.15f*wire}
Cw_mid_nk mid_nk vss {0.15f*wire}
Cw_kc kc vss {0.15f*wire}
Cw_nref nref vss {0.15f*wire}
Cw_mid_nr mid_nr vss {0.15f*wire}
Cw_icpb0 icpb0 vss {0.15f*wire}
Cw_icpb1 icpb1 vss {0.15f*wire}
Cw_icpb2 icpb2 vss {0.15f*wire}
Cw_icpb3 icpb3 vss {0.15f*wire}
Cw_icpb4 icpb4 vss {0.15f*wire}
Cw_icpb5 icpb5 vss {0.15f*wire}
Cw_icpb6 icpb6 vss {0.15f*wire}
Cw_icpb7 icpb7 vss {0.15f*wire}
Cw_ngate0 ngate0 vss {0.15f*wire}
Cw_ngate1 ngate1 vss {0.15f*wire}
Cw_ngate2 ngate2 vss {0.15f*wire}
Cw_ngate3 ngate3 vss {0.15f*wire}
Cw_ngate4 ngate4 vss {0.15f*wire}
Cw_ngate5 ngate5 vss {0.15f*wire}
Cw_ngate6 ngate6 vss {0.15f*wire}
Cw_ngate7 ngate7 vss {0.15f*wire}
Cw_pgate0 pgate0 vss {0.15f*wire}
Cw_pgate1 pgate1 vss {0.15f*wire}
Cw_pgate2 pgate2 vss {0.15f*wire}
Cw_pgate3 pgate3 vss {0.15f*wire}
Cw_pgate4 pgate4 vss {0.15f*wire}
Cw_pgate5 pgate5 vss {0.15f*wire}
Cw_pgate6 pgate6 vss {0.15f*wire}
Cw_pgate7 pgate7 vss {0.15f*wire}
Cw_sink sink vss {0.15f*wire}
Cw_mid_nx mid_nx vss {0.15f*wire}
Cw_mid_nb0 mid_nb0 vss {0.15f*wire}
Cw_mid_nb1 mid_nb1 vss {0.15f*wire}
Cw_mid_nb2 mid_nb2 vss {0.15f*wire}
Cw_mid_nb3 mid_nb3 vss {0.15f*wire}
Cw_mid_nb4 mid_nb4 vss {0.15f*wire}
Cw_mid_nb5 mid_nb5 vss {0.15f*wire}
Cw_mid_nb6 mid_nb6 vss {0.15f*wire}
Cw_mid_nb7 mid_nb7 vss {0.15f*wire}
Cw_source source vss {0.15f*wire}
Cw_mid_px mid_px vss {0.15f*wire}
Cw_mid_pb0 mid_pb0 vss {0.15f*wire}
Cw_mid_pb1 mid_pb1 vss {0.15f*wire}
Cw_mid_pb2 mid_pb2 vss {0.15f*wire}
Cw_mid_pb3 mid_pb3 vss {0.15f*wire}
Cw_mid_pb4 mid_pb4 vss {0.15f*wire}
Cw_mid_pb5 mid_pb5 vss {0.15f*wire}
Cw_mid_pb6 mid_pb6 vss {0.15f*wire}
Cw_mid_pb7 mid_pb7 vss {0.15f*wire}
Cw_mid_pue mid_pue vss {0.15f*wire}
Cw_mid_nbe mid_nbe vss {0.15f*wire}
Cw_mid_nde mid_nde vss {0.15f*wire}
Cw_mid_pfe mid_pfe vss {0.15f*wire}
Cw_gate_up gate_up vss {0.15f*wire}
Cw_gate_upb gate_upb vss {0.15f*wire}
Cw_gate_dnb gate_dnb vss {0.15f*wire}
Cw_gate_dn gate_dn vss {0.15f*wire}
Cw_dump dump vss {0.15f*wire}
Cw_nbuf nbuf vss {0.15f*wire}
Cw_mid_pbt mid_pbt vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_first_d first_d vss {0.15f*wire}
Cw_first first vss {0.15f*wire}
Cw_mid_pba mid_pba vss {0.15f*wire}
Cw_mid_pbb mid_pbb vss {0.15f*wire}
Cw_mid_pbo mid_pbo vss {0.15f*wire}
Cw_mid_nbo mid_nbo vss {0.15f*wire}
Cw_comp comp vss {0.15f*wire}
Cw_vctrl vctrl vss {0.15f*wire}
.ends pump
