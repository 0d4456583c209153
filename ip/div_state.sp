.subckt div_state ref pre1 pre2 count0 count1 nsel0 nsel1 dp0 dp1 dp2 dp3 vdd vss

* CLOCKS
* The latches take the state on ref's falling edge. One small inverter loads ref.
NPCK1 ref_b ref vdd vdd pmos_lvt l=20n nfin=2 $ the only load on ref
NNCK1 ref_b ref vss vss nmos_lvt l=20n nfin=1 $ the only load on ref
NPCK2 clk ref_b vdd vdd pmos_lvt l=20n nfin=4 $ drives 16 fins of pass and keeper gates
NNCK2 clk ref_b vss vss nmos_lvt l=20n nfin=2 $ drives 16 fins of pass and keeper gates
NPCK3 clk_b clk vdd vdd pmos_lvt l=20n nfin=4 $ drives 16 fins of pass and keeper gates
NNCK3 clk_b clk vss vss nmos_lvt l=20n nfin=2 $ drives 16 fins of pass and keeper gates

* STATE LATCHES
* A master-slave flip-flop a bit, master open while ref is high. The input inverter
* keeps the dynamic prescaler nodes to one fin of extra gate load.
* count1
NPAI a_in_b count1 vdd vdd pmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NNAI a_in_b count1 vss vss nmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NNAM a_in_b clk a_m vss nmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPAM a_in_b clk_b a_m vdd pmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPAMI a_mb a_m vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
NNAMI a_mb a_m vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
NPAMK1 amk_pm a_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NPAMK2 a_m clk amk_pm vdd pmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNAMK2 a_m clk_b amk_nm vss nmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNAMK1 amk_nm a_mb vss vss nmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNAS a_mb clk_b a_s vss nmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPAS a_mb clk a_s vdd pmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPASI a_b a_s vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
NNASI a_b a_s vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
NPASK1 ask_pm a_b vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NPASK2 a_s clk_b ask_pm vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NNASK2 a_s clk ask_nm vss nmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NNASK1 ask_nm a_b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NPAQ a a_b vdd vdd pmos_lvt l=20n nfin=1 $ true output for the decode
NNAQ a a_b vss vss nmos_lvt l=20n nfin=1 $ true output for the decode
* count0
NPBI b_in_b count0 vdd vdd pmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NNBI b_in_b count0 vss vss nmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NNBM b_in_b clk b_m vss nmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPBM b_in_b clk_b b_m vdd pmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPBMI b_mb b_m vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
NNBMI b_mb b_m vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
NPBMK1 bmk_pm b_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NPBMK2 b_m clk bmk_pm vdd pmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNBMK2 b_m clk_b bmk_nm vss nmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNBMK1 bmk_nm b_mb vss vss nmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNBS b_mb clk_b b_s vss nmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPBS b_mb clk b_s vdd pmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPBSI b_b b_s vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
NNBSI b_b b_s vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
NPBSK1 bsk_pm b_b vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NPBSK2 b_s clk_b bsk_pm vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NNBSK2 b_s clk bsk_nm vss nmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NNBSK1 bsk_nm b_b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NPBQ b b_b vdd vdd pmos_lvt l=20n nfin=1 $ true output for the decode
NNBQ b b_b vss vss nmos_lvt l=20n nfin=1 $ true output for the decode
* pre1
NPPI p_in_b pre1 vdd vdd pmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NNPI p_in_b pre1 vss vss nmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NNPM p_in_b clk p_m vss nmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPPM p_in_b clk_b p_m vdd pmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPPMI p_mb p_m vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
NNPMI p_mb p_m vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
NPPMK1 pmk_pm p_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NPPMK2 p_m clk pmk_pm vdd pmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNPMK2 p_m clk_b pmk_nm vss nmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNPMK1 pmk_nm p_mb vss vss nmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNPS p_mb clk_b p_s vss nmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPPS p_mb clk p_s vdd pmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPPSI p_b p_s vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
NNPSI p_b p_s vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
NPPSK1 psk_pm p_b vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NPPSK2 p_s clk_b psk_pm vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NNPSK2 p_s clk psk_nm vss nmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NNPSK1 psk_nm p_b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NPPQ p p_b vdd vdd pmos_lvt l=20n nfin=1 $ true output for the decode
NNPQ p p_b vss vss nmos_lvt l=20n nfin=1 $ true output for the decode
* pre2
NPQI q_in_b pre2 vdd vdd pmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NNQI q_in_b pre2 vss vss nmos_lvt l=20n nfin=1 $ one fin of load on the divider node
NNQM q_in_b clk q_m vss nmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPQM q_in_b clk_b q_m vdd pmos_lvt l=20n nfin=1 $ master pass gate, minimum
NPQMI q_mb q_m vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
NNQMI q_mb q_m vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
NPQMK1 qmk_pm q_mb vdd vdd pmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NPQMK2 q_m clk qmk_pm vdd pmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNQMK2 q_m clk_b qmk_nm vss nmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNQMK1 qmk_nm q_mb vss vss nmos_lvt l=20n nfin=1 $ master keeper, on while ref is low
NNQS q_mb clk_b q_s vss nmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPQS q_mb clk q_s vdd pmos_lvt l=20n nfin=1 $ slave pass gate, minimum
NPQSI q_b q_s vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
NNQSI q_b q_s vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
NPQSK1 qsk_pm q_b vdd vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NPQSK2 q_s clk_b qsk_pm vdd pmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NNQSK2 q_s clk qsk_nm vss nmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NNQSK1 qsk_nm q_b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, on while ref is high
NPQQ q q_b vdd vdd pmos_lvt l=20n nfin=1 $ true output for the decode
NNQQ q q_b vss vss nmos_lvt l=20n nfin=1 $ true output for the decode

* DECODE
* Static gates, with the whole reference cycle to settle. Terms are those of a
* minimised sum of products over the latched state and nsel, where z marks the last
* clock of a prescaler cycle (pre1 and pre2 both low).
NPN1I n1_b nsel1 vdd vdd pmos_lvt l=20n nfin=1 $ static select
NNN1I n1_b nsel1 vss vss nmos_lvt l=20n nfin=1 $ static select
NPN0I n0_b nsel0 vdd vdd pmos_lvt l=20n nfin=1 $ static select
NNN0I n0_b nsel0 vss vss nmos_lvt l=20n nfin=1 $ static select
NPZ1 z_p p vdd vdd pmos_lvt l=20n nfin=2 $ NOR of the prescaler bits
NPZ2 z q z_p vdd pmos_lvt l=20n nfin=2 $ NOR of the prescaler bits
NNZ1 z p vss vss nmos_lvt l=20n nfin=1 $ NOR of the prescaler bits
NNZ2 z q vss vss nmos_lvt l=20n nfin=1 $ NOR of the prescaler bits
NPT11 t1_b q vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT12 t1_b b_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT11 t1_b q t1_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT12 t1_1 b_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT21 t2_b q vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT22 t2_b n1_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT21 t2_b q t2_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT22 t2_1 n1_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT31 t3_b nsel1 vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT32 t3_b a_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT33 t3_b p_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT31 t3_b nsel1 t3_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT32 t3_1 a_b t3_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT33 t3_2 p_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NPT41 t4_b a vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT42 t4_b b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT43 t4_b nsel1 vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT44 t4_b q_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT41 t4_b a t4_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT42 t4_1 b t4_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT43 t4_2 nsel1 t4_3 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT44 t4_3 q_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NPT51 t5_b n0_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT52 t5_b n1_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT53 t5_b p_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT51 t5_b n0_b t5_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT52 t5_1 n1_b t5_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT53 t5_2 p_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NPT61 t6_b nsel0 vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT62 t6_b p vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT63 t6_b a_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT64 t6_b n1_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT61 t6_b nsel0 t6_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT62 t6_1 p t6_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT63 t6_2 a_b t6_3 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT64 t6_3 n1_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NPT71 t7_b a vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT72 t7_b b_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT73 t7_b n1_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT74 t7_b p_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT71 t7_b a t7_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT72 t7_1 b_b t7_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT73 t7_2 n1_b t7_3 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT74 t7_3 p_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NPT81 t8_b a vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT82 t8_b b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT83 t8_b p vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT81 t8_b a t8_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT82 t8_1 b t8_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT83 t8_2 p vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NPT91 t9_b b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT92 t9_b p vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT93 t9_b n1_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT91 t9_b b t9_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT92 t9_1 p t9_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT93 t9_2 n1_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NPT101 t10_b b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT102 t10_b n0_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT103 t10_b n1_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT101 t10_b b t10_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT102 t10_1 n0_b t10_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT103 t10_2 n1_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NPT111 t11_b nsel1 vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT112 t11_b a_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT113 t11_b b_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT111 t11_b nsel1 t11_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT112 t11_1 a_b t11_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT113 t11_2 b_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NPT121 t12_b nsel0 vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT122 t12_b a_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT123 t12_b b_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT124 t12_b p_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT121 t12_b nsel0 t12_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT122 t12_1 a_b t12_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT123 t12_2 b_b t12_3 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT124 t12_3 p_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NPT131 t13_b nsel1 vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT132 t13_b b_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT133 t13_b z vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT131 t13_b nsel1 t13_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT132 t13_1 b_b t13_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT133 t13_2 z vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NPT141 t14_b a_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT142 t14_b b_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT141 t14_b a_b t14_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT142 t14_1 b_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT151 t15_b p vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT152 t15_b a_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT153 t15_b n1_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT151 t15_b p t15_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT152 t15_1 a_b t15_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT153 t15_2 n1_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NPT161 t16_b a vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT162 t16_b b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT163 t16_b nsel1 vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT164 t16_b p_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT161 t16_b a t16_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT162 t16_1 b t16_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT163 t16_2 nsel1 t16_3 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT164 t16_3 p_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NPT171 t17_b a_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT172 t17_b n0_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT173 t17_b n1_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT171 t17_b a_b t17_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT172 t17_1 n0_b t17_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT173 t17_2 n1_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NPT181 t18_b a vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT182 t18_b b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT183 t18_b nsel0 vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT184 t18_b z vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT181 t18_b a t18_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT182 t18_1 b t18_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT183 t18_2 nsel0 t18_3 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT184 t18_3 z vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NPT191 t19_b b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT192 t19_b nsel1 vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT193 t19_b a_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT191 t19_b b t19_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT192 t19_1 nsel1 t19_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NNT193 t19_2 a_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 3-high stack
NPT201 t20_b b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT202 t20_b nsel0 vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT203 t20_b a_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NPT204 t20_b p_b vdd vdd pmos_lvt l=20n nfin=1 $ term NAND, minimum
NNT201 t20_b b t20_1 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT202 t20_1 nsel0 t20_2 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT203 t20_2 a_b t20_3 vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
NNT204 t20_3 p_b vss vss nmos_lvt l=20n nfin=1 $ term NAND, minimum, 4-high stack
* dp0
NPDP0A1 dp0_x t1_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP0A2 dp0_x t2_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP0A3 dp0_x t3_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP0A4 dp0_x t4_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NNDP0A1 dp0_x t1_b dp0a_1 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NNDP0A2 dp0a_1 t2_b dp0a_2 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NNDP0A3 dp0a_2 t3_b dp0a_3 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NNDP0A4 dp0a_3 t4_b vss vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NPDP0B1 dp0_y t5_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP0B2 dp0_y t6_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP0B3 dp0_y t7_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NNDP0B1 dp0_y t5_b dp0b_1 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 3-high stack
NNDP0B2 dp0b_1 t6_b dp0b_2 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 3-high stack
NNDP0B3 dp0b_2 t7_b vss vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 3-high stack
NPDP0C1 dp0c_p dp0_x vdd vdd pmos_lvt l=20n nfin=2 $ joins the two sum NANDs
NPDP0C2 dp0_n dp0_y dp0c_p vdd pmos_lvt l=20n nfin=2 $ joins the two sum NANDs
NNDP0C1 dp0_n dp0_x vss vss nmos_lvt l=20n nfin=1 $ joins the two sum NANDs
NNDP0C2 dp0_n dp0_y vss vss nmos_lvt l=20n nfin=1 $ joins the two sum NANDs
NPDP0D dp0 dp0_n vdd vdd pmos_lvt l=20n nfin=2 $ drives a logic input over a wire
NNDP0D dp0 dp0_n vss vss nmos_lvt l=20n nfin=2 $ drives a logic input over a wire
* dp1
NPDP1A1 dp1_x t2_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP1A2 dp1_x t8_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP1A3 dp1_x t9_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP1A4 dp1_x t10_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NNDP1A1 dp1_x t2_b dp1a_1 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NNDP1A2 dp1a_1 t8_b dp1a_2 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NNDP1A3 dp1a_2 t9_b dp1a_3 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NNDP1A4 dp1a_3 t10_b vss vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NPDP1B1 dp1_y t11_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP1B2 dp1_y t12_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP1B3 dp1_y t13_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NNDP1B1 dp1_y t11_b dp1b_1 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 3-high stack
NNDP1B2 dp1b_1 t12_b dp1b_2 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 3-high stack
NNDP1B3 dp1b_2 t13_b vss vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 3-high stack
NPDP1C1 dp1c_p dp1_x vdd vdd pmos_lvt l=20n nfin=2 $ joins the two sum NANDs
NPDP1C2 dp1_n dp1_y dp1c_p vdd pmos_lvt l=20n nfin=2 $ joins the two sum NANDs
NNDP1C1 dp1_n dp1_x vss vss nmos_lvt l=20n nfin=1 $ joins the two sum NANDs
NNDP1C2 dp1_n dp1_y vss vss nmos_lvt l=20n nfin=1 $ joins the two sum NANDs
NPDP1D dp1 dp1_n vdd vdd pmos_lvt l=20n nfin=2 $ drives a logic input over a wire
NNDP1D dp1 dp1_n vss vss nmos_lvt l=20n nfin=2 $ drives a logic input over a wire
* dp2
NPDP2A1 dp2_x t14_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP2A2 dp2_x t15_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP2A3 dp2_x t16_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP2A4 dp2_x t17_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NNDP2A1 dp2_x t14_b dp2a_1 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NNDP2A2 dp2a_1 t15_b dp2a_2 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NNDP2A3 dp2a_2 t16_b dp2a_3 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NNDP2A4 dp2a_3 t17_b vss vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum, 4-high stack
NPDP2B1 dp2_y t18_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NNDP2B1 dp2_y t18_b vss vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP2C1 dp2c_p dp2_x vdd vdd pmos_lvt l=20n nfin=2 $ joins the two sum NANDs
NPDP2C2 dp2_n dp2_y dp2c_p vdd pmos_lvt l=20n nfin=2 $ joins the two sum NANDs
NNDP2C1 dp2_n dp2_x vss vss nmos_lvt l=20n nfin=1 $ joins the two sum NANDs
NNDP2C2 dp2_n dp2_y vss vss nmos_lvt l=20n nfin=1 $ joins the two sum NANDs
NPDP2D dp2 dp2_n vdd vdd pmos_lvt l=20n nfin=2 $ drives a logic input over a wire
NNDP2D dp2 dp2_n vss vss nmos_lvt l=20n nfin=2 $ drives a logic input over a wire
* dp3
NPDP3A1 dp3_b t19_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP3A2 dp3_b t20_b vdd vdd pmos_lvt l=20n nfin=1 $ sum NAND, minimum
NNDP3A1 dp3_b t19_b dp3a_1 vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum
NNDP3A2 dp3a_1 t20_b vss vss nmos_lvt l=20n nfin=1 $ sum NAND, minimum
NPDP3O dp3_n dp3_b vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
NNDP3O dp3_n dp3_b vss vss nmos_lvt l=20n nfin=1 $ logic inverter
NPDP3D dp3 dp3_n vdd vdd pmos_lvt l=20n nfin=2 $ drives a logic input over a wire
NNDP3D dp3 dp3_n vss vss nmos_lvt l=20n nfin=2 $ drives a logic input over a wire

* WIRE LOADS
Cw_ref_b ref_b vss {0.15f*wire}
Cw_clk clk vss {0.15f*wire}
Cw_clk_b clk_b vss {0.15f*wire}
Cw_amk_pm amk_pm vss {0.15f*wire}
Cw_amk_nm amk_nm vss {0.15f*wire}
Cw_ask_pm ask_pm vss {0.15f*wire}
Cw_ask_nm ask_nm vss {0.15f*wire}
Cw_a_in_b a_in_b vss {0.15f*wire}
Cw_a_m a_m vss {0.15f*wire}
Cw_a_mb a_mb vss {0.15f*wire}
Cw_a_s a_s vss {0.15f*wire}
Cw_a_b a_b vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_bmk_pm bmk_pm vss {0.15f*wire}
Cw_bmk_nm bmk_nm vss {0.15f*wire}
Cw_bsk_pm bsk_pm vss {0.15f*wire}
Cw_bsk_nm bsk_nm vss {0.15f*wire}
Cw_b_in_b b_in_b vss {0.15f*wire}
Cw_b_m b_m vss {0.15f*wire}
Cw_b_mb b_mb vss {0.15f*wire}
Cw_b_s b_s vss {0.15f*wire}
Cw_b_b b_b vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
Cw_pmk_pm pmk_pm vss {0.15f*wire}
Cw_pmk_nm pmk_nm vss {0.15f*wire}
Cw_psk_pm psk_pm vss {0.15f*wire}
Cw_psk_nm psk_nm vss {0.15f*wire}
Cw_p_in_b p_in_b vss {0.15f*wire}
Cw_p_m p_m vss {0.15f*wire}
Cw_p_mb p_mb vss {0.15f*wire}
Cw_p_s p_s vss {0.15f*wire}
Cw_p_b p_b vss {0.15f*wire}
Cw_p p vss {0.15f*wire}
Cw_qmk_pm qmk_pm vss {0.15f*wire}
Cw_qmk_nm qmk_nm vss {0.15f*wire}
Cw_qsk_pm qsk_pm vss {0.15f*wire}
Cw_qsk_nm qsk_nm vss {0.15f*wire}
Cw_q_in_b q_in_b vss {0.15f*wire}
Cw_q_m q_m vss {0.15f*wire}
Cw_q_mb q_mb vss {0.15f*wire}
Cw_q_s q_s vss {0.15f*wire}
Cw_q_b q_b vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_z_p z_p vss {0.15f*wire}
Cw_n1_b n1_b vss {0.15f*wire}
Cw_n0_b n0_b vss {0.15f*wire}
Cw_z z vss {0.15f*wire}
Cw_t1_1 t1_1 vss {0.15f*wire}
Cw_t1_b t1_b vss {0.15f*wire}
Cw_t2_1 t2_1 vss {0.15f*wire}
Cw_t2_b t2_b vss {0.15f*wire}
Cw_t3_1 t3_1 vss {0.15f*wire}
Cw_t3_2 t3_2 vss {0.15f*wire}
Cw_t3_b t3_b vss {0.15f*wire}
Cw_t4_1 t4_1 vss {0.15f*wire}
Cw_t4_2 t4_2 vss {0.15f*wire}
Cw_t4_3 t4_3 vss {0.15f*wire}
Cw_t4_b t4_b vss {0.15f*wire}
Cw_t5_1 t5_1 vss {0.15f*wire}
Cw_t5_2 t5_2 vss {0.15f*wire}
Cw_t5_b t5_b vss {0.15f*wire}
Cw_t6_1 t6_1 vss {0.15f*wire}
Cw_t6_2 t6_2 vss {0.15f*wire}
Cw_t6_3 t6_3 vss {0.15f*wire}
Cw_t6_b t6_b vss {0.15f*wire}
Cw_t7_1 t7_1 vss {0.15f*wire}
Cw_t7_2 t7_2 vss {0.15f*wire}
Cw_t7_3 t7_3 vss {0.15f*wire}
Cw_t7_b t7_b vss {0.15f*wire}
Cw_t8_1 t8_1 vss {0.15f*wire}
Cw_t8_2 t8_2 vss {0.15f*wire}
Cw_t8_b t8_b vss {0.15f*wire}
Cw_t9_1 t9_1 vss {0.15f*wire}
Cw_t9_2 t9_2 vss {0.15f*wire}
Cw_t9_b t9_b vss {0.15f*wire}
Cw_t10_1 t10_1 vss {0.15f*wire}
Cw_t10_2 t10_2 vss {0.15f*wire}
Cw_t10_b t10_b vss {0.15f*wire}
Cw_t11_1 t11_1 vss {0.15f*wire}
Cw_t11_2 t11_2 vss {0.15f*wire}
Cw_t11_b t11_b vss {0.15f*wire}
Cw_t12_1 t12_1 vss {0.15f*wire}
Cw_t12_2 t12_2 vss {0.15f*wire}
Cw_t12_3 t12_3 vss {0.15f*wire}
Cw_t12_b t12_b vss {0.15f*wire}
Cw_t13_1 t13_1 vss {0.15f*wire}
Cw_t13_2 t13_2 vss {0.15f*wire}
Cw_t13_b t13_b vss {0.15f*wire}
Cw_t14_1 t14_1 vss {0.15f*wire}
Cw_t14_b t14_b vss {0.15f*wire}
Cw_t15_1 t15_1 vss {0.15f*wire}
Cw_t15_2 t15_2 vss {0.15f*wire}
Cw_t15_b t15_b vss {0.15f*wire}
Cw_t16_1 t16_1 vss {0.15f*wire}
Cw_t16_2 t16_2 vss {0.15f*wire}
Cw_t16_3 t16_3 vss {0.15f*wire}
Cw_t16_b t16_b vss {0.15f*wire}
Cw_t17_1 t17_1 vss {0.15f*wire}
Cw_t17_2 t17_2 vss {0.15f*wire}
Cw_t17_b t17_b vss {0.15f*wire}
Cw_t18_1 t18_1 vss {0.15f*wire}
Cw_t18_2 t18_2 vss {0.15f*wire}
Cw_t18_3 t18_3 vss {0.15f*wire}
Cw_t18_b t18_b vss {0.15f*wire}
Cw_t19_1 t19_1 vss {0.15f*wire}
Cw_t19_2 t19_2 vss {0.15f*wire}
Cw_t19_b t19_b vss {0.15f*wire}
Cw_t20_1 t20_1 vss {0.15f*wire}
Cw_t20_2 t20_2 vss {0.15f*wire}
Cw_t20_3 t20_3 vss {0.15f*wire}
Cw_t20_b t20_b vss {0.15f*wire}
Cw_dp0a_1 dp0a_1 vss {0.15f*wire}
Cw_dp0a_2 dp0a_2 vss {0.15f*wire}
Cw_dp0a_3 dp0a_3 vss {0.15f*wire}
Cw_dp0b_1 dp0b_1 vss {0.15f*wire}
Cw_dp0b_2 dp0b_2 vss {0.15f*wire}
Cw_dp0c_p dp0c_p vss {0.15f*wire}
Cw_dp0_x dp0_x vss {0.15f*wire}
Cw_dp0_y dp0_y vss {0.15f*wire}
Cw_dp0_n dp0_n vss {0.15f*wire}
Cw_dp1a_1 dp1a_1 vss {0.15f*wire}
Cw_dp1a_2 dp1a_2 vss {0.15f*wire}
Cw_dp1a_3 dp1a_3 vss {0.15f*wire}
Cw_dp1b_1 dp1b_1 vss {0.15f*wire}
Cw_dp1b_2 dp1b_2 vss {0.15f*wire}
Cw_dp1c_p dp1c_p vss {0.15f*wire}
Cw_dp1_x dp1_x vss {0.15f*wire}
Cw_dp1_y dp1_y vss {0.15f*wire}
Cw_dp1_n dp1_n vss {0.15f*wire}
Cw_dp2a_1 dp2a_1 vss {0.15f*wire}
Cw_dp2a_2 dp2a_2 vss {0.15f*wire}
Cw_dp2a_3 dp2a_3 vss {0.15f*wire}
Cw_dp2c_p dp2c_p vss {0.15f*wire}
Cw_dp2_x dp2_x vss {0.15f*wire}
Cw_dp2_y dp2_y vss {0.15f*wire}
Cw_dp2_n dp2_n vss {0.15f*wire}
Cw_dp3a_1 dp3a_1 vss {0.15f*wire}
Cw_dp3_b dp3_b vss {0.15f*wire}
Cw_dp3_n dp3_n vss {0.15f*wire}
.ends div_state
