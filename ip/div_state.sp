.subckt div_state ck ref pre1 pre2 count0 count1 capture ds0 ds1 ds2 ds3 vdd vss

* DIVIDE-BY-TWO CLOCK
* One small inverter loads the TSPC clock. ck_first also opens the strobe gate, so it
* must switch before the arming flip-flops' outputs do.
NCK1P ck_first ck vdd vdd pmos_lvt l=20n nfin=2 $ the only load on the TSPC clock
NCK1N ck_first ck vss vss nmos_lvt l=20n nfin=1 $ the only load on the TSPC clock
NCK2P ck_true ck_first vdd vdd pmos_lvt l=20n nfin=2 $ drives 8 fins of pass and keeper gates
NCK2N ck_true ck_first vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of pass and keeper gates
NCK3P ck_bar ck_true vdd vdd pmos_lvt l=20n nfin=2 $ drives 8 fins of pass and keeper gates
NCK3N ck_bar ck_true vss vss nmos_lvt l=20n nfin=1 $ drives 8 fins of pass and keeper gates

* REFERENCE
NREFP ref_low ref vdd vdd pmos_lvt l=20n nfin=1 $ the only load on ref
NREFN ref_low ref vss vss nmos_lvt l=20n nfin=1 $ the only load on ref

* ARMING
* armed takes ref_low on each rising ck edge, and late one edge after it. Only armed
* samples the asynchronous reference, and it has half a ck period to settle before the
* strobe opens on the falling edge.
NARMIP arm_in_b ref_low vdd vdd pmos_lvt l=20n nfin=1 $ input inverter, minimum
NARMIN arm_in_b ref_low vss vss nmos_lvt l=20n nfin=1 $ input inverter, minimum
NARMMN arm_in_b ck_bar arm_m vss nmos_lvt l=20n nfin=1 $ master pass gate, minimum
NARMMP arm_in_b ck_true arm_m vdd pmos_lvt l=20n nfin=1 $ master pass gate, minimum
NARMMIP arm_mb arm_m vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
NARMMIN arm_mb arm_m vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
NARMMK1 armmk_p arm_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NARMMK2 arm_m ck_bar armmk_p vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NARMMK3 arm_m ck_true armmk_n vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NARMMK4 armmk_n arm_mb vss vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NARMSN arm_mb ck_true arm_s vss nmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NARMSP arm_mb ck_bar arm_s vdd pmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NARMSIP arm_b arm_s vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
NARMSIN arm_b arm_s vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
NARMSK1 armsk_p arm_b vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NARMSK2 arm_s ck_true armsk_p vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NARMSK3 arm_s ck_bar armsk_n vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NARMSK4 armsk_n arm_b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NLATEIP late_in_b armed vdd vdd pmos_lvt l=20n nfin=1 $ input inverter, minimum
NLATEIN late_in_b armed vss vss nmos_lvt l=20n nfin=1 $ input inverter, minimum
NLATEMN late_in_b ck_bar late_m vss nmos_lvt l=20n nfin=1 $ master pass gate, minimum
NLATEMP late_in_b ck_true late_m vdd pmos_lvt l=20n nfin=1 $ master pass gate, minimum
NLATEMIP late_mb late_m vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
NLATEMIN late_mb late_m vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
NLATEMK1 latemk_p late_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NLATEMK2 late_m ck_bar latemk_p vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NLATEMK3 late_m ck_true latemk_n vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NLATEMK4 latemk_n late_mb vss vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NLATESN late_mb ck_true late_s vss nmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NLATESP late_mb ck_bar late_s vdd pmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NLATESIP late_b late_s vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
NLATESIN late_b late_s vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
NLATESK1 latesk_p late_b vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NLATESK2 late_s ck_true latesk_p vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NLATESK3 late_s ck_bar latesk_n vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NLATESK4 latesk_n late_b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NARMQP armed arm_b vdd vdd pmos_lvt l=20n nfin=1 $ true output for the late flip-flop and the gate
NARMQN armed arm_b vss vss nmos_lvt l=20n nfin=1 $ true output for the late flip-flop and the gate

* STROBE
* High for the low half of the ck period after the arming edge: it rises on ck's fall,
* after the ripple from the rising edge has finished, and falls on the next rising edge.
NSTG1 strobe_b armed vdd vdd pmos_lvt l=20n nfin=2 $ NAND3, parallel pull-ups for a fast rise
NSTG2 strobe_b late_b vdd vdd pmos_lvt l=20n nfin=2 $ NAND3, parallel pull-ups for a fast rise
NSTG3 strobe_b ck_first vdd vdd pmos_lvt l=20n nfin=2 $ NAND3, ck's rise ends the strobe through this leg
NSTG4 strobe_b ck_first strobe_1 vss nmos_lvt l=20n nfin=3 $ 3-high stack, wider to match the pull-ups
NSTG5 strobe_1 armed strobe_2 vss nmos_lvt l=20n nfin=3 $ 3-high stack, wider to match the pull-ups
NSTG6 strobe_2 late_b vss vss nmos_lvt l=20n nfin=3 $ 3-high stack, wider to match the pull-ups
NSTBP strobe strobe_b vdd vdd pmos_lvt l=20n nfin=4 $ drives 16 fins of capture gates, the inverter and the output buffer
NSTBN strobe strobe_b vss vss nmos_lvt l=20n nfin=2 $ drives 16 fins of capture gates, the inverter and the output buffer
NSTIP strobe_bar strobe vdd vdd pmos_lvt l=20n nfin=4 $ drives 16 fins of capture gates
NSTIN strobe_bar strobe vss vss nmos_lvt l=20n nfin=2 $ drives 16 fins of capture gates
NSTO1P capture_b strobe vdd vdd pmos_lvt l=20n nfin=1 $ output buffer, minimum first stage
NSTO1N capture_b strobe vss vss nmos_lvt l=20n nfin=1 $ output buffer, minimum first stage
NSTO2P capture capture_b vdd vdd pmos_lvt l=20n nfin=2 $ drives a logic clock input over a wire
NSTO2N capture capture_b vss vss nmos_lvt l=20n nfin=2 $ drives a logic clock input over a wire

* STATE CAPTURE
* A master-slave flip-flop a bit, master open while the strobe is low. The input inverter
* keeps the dynamic prescaler nodes to one fin of extra gate load.
* pre1
NPAIP pa_in_b pre1 vdd vdd pmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NPAIN pa_in_b pre1 vss vss nmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NPAMN pa_in_b strobe_bar pa_m vss nmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPAMP pa_in_b strobe pa_m vdd pmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPAMIP pa_mb pa_m vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
NPAMIN pa_mb pa_m vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
NPAMK1 pamk_p pa_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NPAMK2 pa_m strobe_bar pamk_p vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NPAMK3 pa_m strobe pamk_n vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NPAMK4 pamk_n pa_mb vss vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NPASN pa_mb strobe pa_s vss nmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPASP pa_mb strobe_bar pa_s vdd pmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPASIP pa_b pa_s vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
NPASIN pa_b pa_s vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
NPASK1 pask_p pa_b vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NPASK2 pa_s strobe pask_p vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NPASK3 pa_s strobe_bar pask_n vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NPASK4 pask_n pa_b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NPAQP ds0 pa_b vdd vdd pmos_lvt l=20n nfin=2 $ drives a logic input over a wire
NPAQN ds0 pa_b vss vss nmos_lvt l=20n nfin=2 $ drives a logic input over a wire
* pre2
NPBIP pb_in_b pre2 vdd vdd pmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NPBIN pb_in_b pre2 vss vss nmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NPBMN pb_in_b strobe_bar pb_m vss nmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPBMP pb_in_b strobe pb_m vdd pmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPBMIP pb_mb pb_m vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
NPBMIN pb_mb pb_m vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
NPBMK1 pbmk_p pb_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NPBMK2 pb_m strobe_bar pbmk_p vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NPBMK3 pb_m strobe pbmk_n vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NPBMK4 pbmk_n pb_mb vss vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NPBSN pb_mb strobe pb_s vss nmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPBSP pb_mb strobe_bar pb_s vdd pmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPBSIP pb_b pb_s vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
NPBSIN pb_b pb_s vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
NPBSK1 pbsk_p pb_b vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NPBSK2 pb_s strobe pbsk_p vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NPBSK3 pb_s strobe_bar pbsk_n vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NPBSK4 pbsk_n pb_b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NPBQP ds1 pb_b vdd vdd pmos_lvt l=20n nfin=2 $ drives a logic input over a wire
NPBQN ds1 pb_b vss vss nmos_lvt l=20n nfin=2 $ drives a logic input over a wire
* count0
NCAIP ca_in_b count0 vdd vdd pmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NCAIN ca_in_b count0 vss vss nmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NCAMN ca_in_b strobe_bar ca_m vss nmos_lvt l=20n nfin=1 $ master pass gate, minimum
NCAMP ca_in_b strobe ca_m vdd pmos_lvt l=20n nfin=1 $ master pass gate, minimum
NCAMIP ca_mb ca_m vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
NCAMIN ca_mb ca_m vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
NCAMK1 camk_p ca_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NCAMK2 ca_m strobe_bar camk_p vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NCAMK3 ca_m strobe camk_n vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NCAMK4 camk_n ca_mb vss vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NCASN ca_mb strobe ca_s vss nmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NCASP ca_mb strobe_bar ca_s vdd pmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NCASIP ca_b ca_s vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
NCASIN ca_b ca_s vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
NCASK1 cask_p ca_b vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NCASK2 ca_s strobe cask_p vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NCASK3 ca_s strobe_bar cask_n vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NCASK4 cask_n ca_b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NCAQP ds2 ca_b vdd vdd pmos_lvt l=20n nfin=2 $ drives a logic input over a wire
NCAQN ds2 ca_b vss vss nmos_lvt l=20n nfin=2 $ drives a logic input over a wire
* count1
NCBIP cb_in_b count1 vdd vdd pmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NCBIN cb_in_b count1 vss vss nmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NCBMN cb_in_b strobe_bar cb_m vss nmos_lvt l=20n nfin=1 $ master pass gate, minimum
NCBMP cb_in_b strobe cb_m vdd pmos_lvt l=20n nfin=1 $ master pass gate, minimum
NCBMIP cb_mb cb_m vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
NCBMIN cb_mb cb_m vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
NCBMK1 cbmk_p cb_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NCBMK2 cb_m strobe_bar cbmk_p vdd pmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NCBMK3 cb_m strobe cbmk_n vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NCBMK4 cbmk_n cb_mb vss vss nmos_lvt l=20n nfin=1 $ master keeper, on while the master is shut
NCBSN cb_mb strobe cb_s vss nmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NCBSP cb_mb strobe_bar cb_s vdd pmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NCBSIP cb_b cb_s vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
NCBSIN cb_b cb_s vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
NCBSK1 cbsk_p cb_b vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NCBSK2 cb_s strobe cbsk_p vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NCBSK3 cb_s strobe_bar cbsk_n vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NCBSK4 cbsk_n cb_b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, on while the slave is shut
NCBQP ds3 cb_b vdd vdd pmos_lvt l=20n nfin=2 $ drives a logic input over a wire
NCBQN ds3 cb_b vss vss nmos_lvt l=20n nfin=2 $ drives a logic input over a wire

* WIRE LOADS
Cw_ck_first ck_first vss {0.15f*wire}
Cw_ck_true ck_true vss {0.15f*wire}
Cw_ck_bar ck_bar vss {0.15f*wire}
Cw_ref_low ref_low vss {0.15f*wire}
Cw_arm_in_b arm_in_b vss {0.15f*wire}
Cw_arm_m arm_m vss {0.15f*wire}
Cw_arm_mb arm_mb vss {0.15f*wire}
Cw_armmk_p armmk_p vss {0.15f*wire}
Cw_armmk_n armmk_n vss {0.15f*wire}
Cw_arm_s arm_s vss {0.15f*wire}
Cw_arm_b arm_b vss {0.15f*wire}
Cw_armsk_p armsk_p vss {0.15f*wire}
Cw_armsk_n armsk_n vss {0.15f*wire}
Cw_late_in_b late_in_b vss {0.15f*wire}
Cw_late_m late_m vss {0.15f*wire}
Cw_late_mb late_mb vss {0.15f*wire}
Cw_latemk_p latemk_p vss {0.15f*wire}
Cw_latemk_n latemk_n vss {0.15f*wire}
Cw_late_s late_s vss {0.15f*wire}
Cw_late_b late_b vss {0.15f*wire}
Cw_latesk_p latesk_p vss {0.15f*wire}
Cw_latesk_n latesk_n vss {0.15f*wire}
Cw_armed armed vss {0.15f*wire}
Cw_strobe_b strobe_b vss {0.15f*wire}
Cw_strobe_1 strobe_1 vss {0.15f*wire}
Cw_strobe_2 strobe_2 vss {0.15f*wire}
Cw_strobe strobe vss {0.15f*wire}
Cw_strobe_bar strobe_bar vss {0.15f*wire}
Cw_capture_b capture_b vss {0.15f*wire}
Cw_pa_in_b pa_in_b vss {0.15f*wire}
Cw_pa_m pa_m vss {0.15f*wire}
Cw_pa_mb pa_mb vss {0.15f*wire}
Cw_pamk_p pamk_p vss {0.15f*wire}
Cw_pamk_n pamk_n vss {0.15f*wire}
Cw_pa_s pa_s vss {0.15f*wire}
Cw_pa_b pa_b vss {0.15f*wire}
Cw_pask_p pask_p vss {0.15f*wire}
Cw_pask_n pask_n vss {0.15f*wire}
Cw_pb_in_b pb_in_b vss {0.15f*wire}
Cw_pb_m pb_m vss {0.15f*wire}
Cw_pb_mb pb_mb vss {0.15f*wire}
Cw_pbmk_p pbmk_p vss {0.15f*wire}
Cw_pbmk_n pbmk_n vss {0.15f*wire}
Cw_pb_s pb_s vss {0.15f*wire}
Cw_pb_b pb_b vss {0.15f*wire}
Cw_pbsk_p pbsk_p vss {0.15f*wire}
Cw_pbsk_n pbsk_n vss {0.15f*wire}
Cw_ca_in_b ca_in_b vss {0.15f*wire}
Cw_ca_m ca_m vss {0.15f*wire}
Cw_ca_mb ca_mb vss {0.15f*wire}
Cw_camk_p camk_p vss {0.15f*wire}
Cw_camk_n camk_n vss {0.15f*wire}
Cw_ca_s ca_s vss {0.15f*wire}
Cw_ca_b ca_b vss {0.15f*wire}
Cw_cask_p cask_p vss {0.15f*wire}
Cw_cask_n cask_n vss {0.15f*wire}
Cw_cb_in_b cb_in_b vss {0.15f*wire}
Cw_cb_m cb_m vss {0.15f*wire}
Cw_cb_mb cb_mb vss {0.15f*wire}
Cw_cbmk_p cbmk_p vss {0.15f*wire}
Cw_cbmk_n cbmk_n vss {0.15f*wire}
Cw_cb_s cb_s vss {0.15f*wire}
Cw_cb_b cb_b vss {0.15f*wire}
Cw_cbsk_p cbsk_p vss {0.15f*wire}
Cw_cbsk_n cbsk_n vss {0.15f*wire}
.ends div_state
