.subckt pfd ref div up upb dn dnb wide wide_clear vdd vss

* REFERENCE FLIP-FLOP
* The flip-flop is armed while its clock is low and sets on the rising
* edge. Reset clears both the arm and the output, so an edge that comes
* during reset is held back until the clock has gone low again.
NPCU clkb_u ref vdd vdd pmos_lvt l=20n nfin=1 $ input load kept small
NNCU clkb_u ref vss vss nmos_lvt l=20n nfin=1 $ input load kept small
NPAU1 armb_u rstb vdd vdd pmos_lvt l=20n nfin=2 $ clears the arm
NPAU2 armb_u arm_u mid_pau vdd pmos_lvt l=20n nfin=2 $ two-high stack
NPAU3 mid_pau clkb_u vdd vdd pmos_lvt l=20n nfin=2 $ two-high stack
NNAU1 armb_u rstb mid_nau vss nmos_lvt l=20n nfin=2 $ two-high stack
NNAU2 mid_nau arm_u vss vss nmos_lvt l=20n nfin=2 $ two-high stack
NNAU3 mid_nau clkb_u vss vss nmos_lvt l=20n nfin=2 $ two-high stack
NPRU arm_u armb_u vdd vdd pmos_lvt l=20n nfin=1 $ arm feedback
NNRU arm_u armb_u vss vss nmos_lvt l=20n nfin=1 $ arm feedback
NPQU1 qb_u rstb vdd vdd pmos_lvt l=20n nfin=3 $ clears the output
NPQU2 qb_u qu mid_pqu vdd pmos_lvt l=20n nfin=3 $ two-high stack
NPQU3 mid_pqu ref vdd vdd pmos_lvt l=20n nfin=3 $ two-high stack
NPQU4 mid_pqu arm_u vdd vdd pmos_lvt l=20n nfin=3 $ two-high stack
NNQU1 qb_u rstb mid_nqu vss nmos_lvt l=20n nfin=4 $ three-high stack on the set path
NNQU2 mid_nqu qu vss vss nmos_lvt l=20n nfin=2 $ hold
NNQU3 mid_nqu ref mid_nsu vss nmos_lvt l=20n nfin=4 $ three-high stack on the set path
NNQU4 mid_nsu arm_u vss vss nmos_lvt l=20n nfin=4 $ three-high stack on the set path
NPQU qu qb_u vdd vdd pmos_lvt l=20n nfin=2 $ drives the reset gate and the outputs
NNQU qu qb_u vss vss nmos_lvt l=20n nfin=2 $ drives the reset gate and the outputs

* UP OUTPUTS
* A permanently-on transmission gate matches the first inverter of the
* other path, so both outputs cross at the same time.
NPOU1 up_n qu vdd vdd pmos_lvt l=20n nfin=2 $ first stage
NNOU1 up_n qu vss vss nmos_lvt l=20n nfin=2 $ first stage
NNTU qu vdd upb_t vss nmos_lvt l=20n nfin=1 $ one fin puts the crossing within 4 ps
NPTU qu vss upb_t vdd pmos_lvt l=20n nfin=1 $ one fin puts the crossing within 4 ps
NPOU2 up up_n vdd vdd pmos_lvt l=20n nfin=16 $ drives a pump switch gate
NNOU2 up up_n vss vss nmos_lvt l=20n nfin=16 $ drives a pump switch gate
NPOU3 upb upb_t vdd vdd pmos_lvt l=20n nfin=16 $ drives a pump switch gate
NNOU3 upb upb_t vss vss nmos_lvt l=20n nfin=16 $ drives a pump switch gate

* DIVIDER FLIP-FLOP
NPCD clkb_d div vdd vdd pmos_lvt l=20n nfin=1 $ input load kept small
NNCD clkb_d div vss vss nmos_lvt l=20n nfin=1 $ input load kept small
NPAD1 armb_d rstb vdd vdd pmos_lvt l=20n nfin=2 $ clears the arm
NPAD2 armb_d arm_d mid_pad vdd pmos_lvt l=20n nfin=2 $ two-high stack
NPAD3 mid_pad clkb_d vdd vdd pmos_lvt l=20n nfin=2 $ two-high stack
NNAD1 armb_d rstb mid_nad vss nmos_lvt l=20n nfin=2 $ two-high stack
NNAD2 mid_nad arm_d vss vss nmos_lvt l=20n nfin=2 $ two-high stack
NNAD3 mid_nad clkb_d vss vss nmos_lvt l=20n nfin=2 $ two-high stack
NPRD arm_d armb_d vdd vdd pmos_lvt l=20n nfin=1 $ arm feedback
NNRD arm_d armb_d vss vss nmos_lvt l=20n nfin=1 $ arm feedback
NPQD1 qb_d rstb vdd vdd pmos_lvt l=20n nfin=3 $ clears the output
NPQD2 qb_d qd mid_pqd vdd pmos_lvt l=20n nfin=3 $ two-high stack
NPQD3 mid_pqd div vdd vdd pmos_lvt l=20n nfin=3 $ two-high stack
NPQD4 mid_pqd arm_d vdd vdd pmos_lvt l=20n nfin=3 $ two-high stack
NNQD1 qb_d rstb mid_nqd vss nmos_lvt l=20n nfin=4 $ three-high stack on the set path
NNQD2 mid_nqd qd vss vss nmos_lvt l=20n nfin=2 $ hold
NNQD3 mid_nqd div mid_nsd vss nmos_lvt l=20n nfin=4 $ three-high stack on the set path
NNQD4 mid_nsd arm_d vss vss nmos_lvt l=20n nfin=4 $ three-high stack on the set path
NPQD qd qb_d vdd vdd pmos_lvt l=20n nfin=2 $ drives the reset gate and the outputs
NNQD qd qb_d vss vss nmos_lvt l=20n nfin=2 $ drives the reset gate and the outputs

* DN OUTPUTS
NPOD1 dn_n qd vdd vdd pmos_lvt l=20n nfin=2 $ first stage
NNOD1 dn_n qd vss vss nmos_lvt l=20n nfin=2 $ first stage
NNTD qd vdd dnb_t vss nmos_lvt l=20n nfin=1 $ one fin puts the crossing within 4 ps
NPTD qd vss dnb_t vdd pmos_lvt l=20n nfin=1 $ one fin puts the crossing within 4 ps
NPOD2 dn dn_n vdd vdd pmos_lvt l=20n nfin=16 $ drives a pump switch gate
NNOD2 dn dn_n vss vss nmos_lvt l=20n nfin=16 $ drives a pump switch gate
NPOD3 dnb dnb_t vdd vdd pmos_lvt l=20n nfin=16 $ drives a pump switch gate
NNOD3 dnb dnb_t vss vss nmos_lvt l=20n nfin=16 $ drives a pump switch gate

* RESET
* The chain after the NAND sets the reset delay, which keeps both pump
* sides on for about 65 ps at tt, well past their switching time.
NPG1 rst_0 qu vdd vdd pmos_lvt l=20n nfin=2 $ reset gate
NPG2 rst_0 qd vdd vdd pmos_lvt l=20n nfin=2 $ reset gate
NNG1 rst_0 qu mid_g vss nmos_lvt l=20n nfin=2 $ reset gate
NNG2 mid_g qd vss vss nmos_lvt l=20n nfin=2 $ reset gate
NPL1 rst_1 rst_0 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
NNL1 rst_1 rst_0 vss vss nmos_lvt l=20n nfin=1 $ delay stage
NPL2 rst_2 rst_1 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
NNL2 rst_2 rst_1 vss vss nmos_lvt l=20n nfin=1 $ delay stage
NPL3 rst_3 rst_2 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
NNL3 rst_3 rst_2 vss vss nmos_lvt l=20n nfin=1 $ delay stage
NPL4 rst_4 rst_3 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
NNL4 rst_4 rst_3 vss vss nmos_lvt l=20n nfin=1 $ delay stage
NPL5 rst_5 rst_4 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
NNL5 rst_5 rst_4 vss vss nmos_lvt l=20n nfin=1 $ delay stage
NPL6 rst_6 rst_5 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
NNL6 rst_6 rst_5 vss vss nmos_lvt l=20n nfin=1 $ delay stage
NPL7 rst_7 rst_6 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
NNL7 rst_7 rst_6 vss vss nmos_lvt l=20n nfin=1 $ delay stage
NPL8 rstb rst_7 vdd vdd pmos_lvt l=20n nfin=2 $ drives eight reset gates
NNL8 rstb rst_7 vss vss nmos_lvt l=20n nfin=2 $ drives eight reset gates

* WIDE-PULSE FLAG
* Set once up or dn has been high for longer than the RC delay, about 0.2 ns, and held
* until the logic clears it, so that it is a level across the logic's sampling edge.
* The latch is reset-dominant, so a pulse still running when the clear ends sets it
* again. The RC follows rscale and cscale, which holds the threshold closer over the
* corners than a chain of gates would.
NPW1 pulse up_n vdd vdd pmos_lvt l=20n nfin=1 $ NAND of the first stages, one fin of load on each
NPW2 pulse dn_n vdd vdd pmos_lvt l=20n nfin=1 $ NAND of the first stages, one fin of load on each
NNW1 pulse up_n mid_w vss nmos_lvt l=20n nfin=1 $ NAND, two-high stack
NNW2 mid_w dn_n vss vss nmos_lvt l=20n nfin=1 $ NAND, two-high stack
NPW3 pulse_b pulse vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
NNW3 pulse_b pulse vss vss nmos_lvt l=20n nfin=1 $ logic inverter
RW pulse pulse_rc {16k*rscale} $ 0.19 ns with CW, a 0.2 ns pulse threshold at tt
CW pulse_rc vss {12f*cscale} $ 0.19 ns with RW
NPW4 late_b pulse_rc vdd vdd pmos_lvt l=20n nfin=1 $ squares the RC edge
NNW4 late_b pulse_rc vss vss nmos_lvt l=20n nfin=1 $ squares the RC edge
NPW5 set_n pulse_b vdd vdd pmos_lvt l=20n nfin=2 $ NOR, two-high stack
NPW6 set late_b set_n vdd pmos_lvt l=20n nfin=2 $ NOR, two-high stack
NNW5 set pulse_b vss vss nmos_lvt l=20n nfin=1 $ NOR
NNW6 set late_b vss vss nmos_lvt l=20n nfin=1 $ NOR

* clear for about three gate delays after wide_clear rises
* The logic raises wide_clear just after its sampling edge, half a reference period from
* the detector's pulses, and only the rising edge clears, so however long the logic holds
* wide_clear the flag is free to set again a few gate delays later.
NPK0 clear_b wide_clear vdd vdd pmos_lvt l=20n nfin=1 $ input load kept small
NNK0 clear_b wide_clear vss vss nmos_lvt l=20n nfin=1 $ input load kept small
NPK1 clear_d1 clear_b vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
NNK1 clear_d1 clear_b vss vss nmos_lvt l=20n nfin=1 $ delay stage
NPK2 clear_d2 clear_d1 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
NNK2 clear_d2 clear_d1 vss vss nmos_lvt l=20n nfin=1 $ delay stage
NPK3 clear_d3 clear_d2 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
NNK3 clear_d3 clear_d2 vss vss nmos_lvt l=20n nfin=1 $ delay stage
NPK6 clear_n clear_b vdd vdd pmos_lvt l=20n nfin=2 $ NOR, two-high stack
NPK7 clear clear_d3 clear_n vdd pmos_lvt l=20n nfin=2 $ NOR, two-high stack
NNK6 clear clear_b vss vss nmos_lvt l=20n nfin=1 $ NOR
NNK7 clear clear_d3 vss vss nmos_lvt l=20n nfin=1 $ NOR

* load left on clkb_u
* The clear chain used to hang on clkb_u. Its gates stay there as capacitors, so the
* reference flip-flop switches as before and the loop's figures do not move.
NPKL vdd clkb_u vdd vdd pmos_lvt l=20n nfin=3 $ gates of the old chain's first inverter and NOR
NNKL vss clkb_u vss vss nmos_lvt l=20n nfin=2 $ gates of the old chain's first inverter and NOR

* latch of two NORs
NPF1 flag_b_n set vdd vdd pmos_lvt l=20n nfin=2 $ NOR, two-high stack
NPF2 flag_b flag flag_b_n vdd pmos_lvt l=20n nfin=2 $ NOR, two-high stack
NNF1 flag_b set vss vss nmos_lvt l=20n nfin=1 $ NOR
NNF2 flag_b flag vss vss nmos_lvt l=20n nfin=1 $ NOR
NPF3 flag_n clear vdd vdd pmos_lvt l=20n nfin=2 $ NOR, two-high stack
NPF4 flag flag_b flag_n vdd pmos_lvt l=20n nfin=2 $ NOR, two-high stack
NNF3 flag clear vss vss nmos_lvt l=20n nfin=1 $ NOR
NNF4 flag flag_b vss vss nmos_lvt l=20n nfin=1 $ NOR
NPF5 wide_b flag vdd vdd pmos_lvt l=20n nfin=1 $ buffer, keeps the port off the latch
NNF5 wide_b flag vss vss nmos_lvt l=20n nfin=1 $ buffer, keeps the port off the latch
NPF6 wide wide_b vdd vdd pmos_lvt l=20n nfin=2 $ drives the logic's flip-flop over a wire
NNF6 wide wide_b vss vss nmos_lvt l=20n nfin=2 $ drives the logic's flip-flop over a wire

* WIRE LOADS
Cw_clkb_u clkb_u vss {0.15f*wire}
Cw_armb_u armb_u vss {0.15f*wire}
Cw_arm_u arm_u vss {0.15f*wire}
Cw_mid_pau mid_pau vss {0.15f*wire}
Cw_mid_nau mid_nau vss {0.15f*wire}
Cw_qb_u qb_u vss {0.15f*wire}
Cw_qu qu vss {0.15f*wire}
Cw_mid_pqu mid_pqu vss {0.15f*wire}
Cw_mid_nqu mid_nqu vss {0.15f*wire}
Cw_mid_nsu mid_nsu vss {0.15f*wire}
Cw_up_n up_n vss {0.15f*wire}
Cw_upb_t upb_t vss {0.15f*wire}
Cw_up up vss {0.15f*wire}
Cw_upb upb vss {0.15f*wire}
Cw_clkb_d clkb_d vss {0.15f*wire}
Cw_armb_d armb_d vss {0.15f*wire}
Cw_arm_d arm_d vss {0.15f*wire}
Cw_mid_pad mid_pad vss {0.15f*wire}
Cw_mid_nad mid_nad vss {0.15f*wire}
Cw_qb_d qb_d vss {0.15f*wire}
Cw_qd qd vss {0.15f*wire}
Cw_mid_pqd mid_pqd vss {0.15f*wire}
Cw_mid_nqd mid_nqd vss {0.15f*wire}
Cw_mid_nsd mid_nsd vss {0.15f*wire}
Cw_dn_n dn_n vss {0.15f*wire}
Cw_dnb_t dnb_t vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
Cw_dnb dnb vss {0.15f*wire}
Cw_rst_0 rst_0 vss {0.15f*wire}
Cw_mid_g mid_g vss {0.15f*wire}
Cw_rst_1 rst_1 vss {0.15f*wire}
Cw_rst_2 rst_2 vss {0.15f*wire}
Cw_rst_3 rst_3 vss {0.15f*wire}
Cw_rst_4 rst_4 vss {0.15f*wire}
Cw_rst_5 rst_5 vss {0.15f*wire}
Cw_rst_6 rst_6 vss {0.15f*wire}
Cw_rst_7 rst_7 vss {0.15f*wire}
Cw_rstb rstb vss {0.15f*wire}
Cw_mid_w mid_w vss {0.15f*wire}
Cw_pulse pulse vss {0.15f*wire}
Cw_pulse_b pulse_b vss {0.15f*wire}
Cw_pulse_rc pulse_rc vss {0.15f*wire}
Cw_late_b late_b vss {0.15f*wire}
Cw_set_n set_n vss {0.15f*wire}
Cw_set set vss {0.15f*wire}
Cw_clear_b clear_b vss {0.15f*wire}
Cw_clear_d1 clear_d1 vss {0.15f*wire}
Cw_clear_d2 clear_d2 vss {0.15f*wire}
Cw_clear_d3 clear_d3 vss {0.15f*wire}
Cw_clear_n clear_n vss {0.15f*wire}
Cw_clear clear vss {0.15f*wire}
Cw_flag_b_n flag_b_n vss {0.15f*wire}
Cw_flag_b flag_b vss {0.15f*wire}
Cw_flag_n flag_n vss {0.15f*wire}
Cw_flag flag vss {0.15f*wire}
Cw_wide_b wide_b vss {0.15f*wire}
Cw_wide wide vss {0.15f*wire}
.ends pfd
