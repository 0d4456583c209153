.subckt vco_cell inp inn outp outn vtune b0 b1 b2 b3 pload nswing vdd vss

* INPUT PAIR
* Quadrature sets this pair. sigma Vt is 30 mV/sqrt(1024) = 0.94 mV a device.
NM1 outn inp tail vss nmos_lvt l=20n nfin=1024  $ pair offset 1.3 mV, a few tenths of a degree over the swing
NM2 outp inn tail vss nmos_lvt l=20n nfin=1024  $ matched to NM1

* BASE TAIL
* The tail copies the swing control's replica tail (nswing), which carries 4/3 of what
* the replica's loads pass at a drop of 0.285 vdd. The tail and slice shares keep the
* replica's ratios, so every band sees the same swing. Each leg, the replica's too, sits
* on a resistor of the passives' kind that drops 0.1 V at tt. At ff the tails run near
* weak inversion, where a threshold offset moved the current by sigma Vt times gm/I
* whatever the area, and the resistor cuts that about threefold.
NT1 tail nswing tm vss nmos_slvt l=20n nfin=368  $ self-cascode top, four times the bottom
NT2 tm nswing ts vss nmos_lvt l=20n nfin=92  $ the swing replica's 138-fin base tail is this and the half cell's 46
RDT ts vss {416*rscale}  $ 0.1 V at tt at the base tail's 2.6 uA a fin, over twice its 1/(gm/I)

* BASE LOADS ON PLOAD
* Copies of the pload diode in triode, so their conductance tracks the bias and
* their source-gate voltage does not move with vdd. Four high at twice the fins keeps the
* conductance of the diode's two-high stack at a quarter of the mismatch variance.
NLBp1 outp pload lbp vdd pmos_slvt l=20n nfin=60  $ band 0 conductance, ten slice-0 units
NLBp1b lbp pload lbpa vdd pmos_slvt l=20n nfin=60  $ four high
NLBp1c lbpa pload lbpb vdd pmos_slvt l=20n nfin=60  $ four high
NLBp2 lbpb pload vdd vdd pmos_slvt l=20n nfin=60  $ four high
NLBn1 outn pload lbn vdd pmos_slvt l=20n nfin=60  $ band 0 conductance, ten slice-0 units
NLBn1b lbn pload lbna vdd pmos_slvt l=20n nfin=60  $ four high
NLBn1c lbna pload lbnb vdd pmos_slvt l=20n nfin=60  $ four high
NLBn2 lbnb pload vdd vdd pmos_slvt l=20n nfin=60  $ four high

* TUNING LOADS ON VTUNE
NLTp1 outp vtune ltp vdd pmos_slvt l=20n nfin=8  $ 8/3 slice units, so adjacent bands overlap by 40% or more at ss behind the band switches
NLTp2 ltp vtune vdd vdd pmos_slvt l=20n nfin=8  $ slvt stays on up to vdd - 0.15 V
NLTn1 outn vtune ltn vdd pmos_slvt l=20n nfin=8  $ 8/3 slice units, so adjacent bands overlap by 40% or more at ss behind the band switches
NLTn2 ltn vtune vdd vdd pmos_slvt l=20n nfin=8  $ slvt stays on up to vdd - 0.15 V

* TUNING TAIL SHARE
* A saturated copy of one tuning load feeds a tail share, so the tail follows the
* load conductance as vtune moves and the swing holds across the window. The copy and
* its diode run at 11 times the load's current, so their offsets, which the mirror
* passes on to the tail, fall by 3.3.
NRT1 rt vtune rtm vdd pmos_slvt l=20n nfin=66  $ 8.25 times NLTp1, at least 64 fins for its multiplied offset
NRT2 rtm vtune vdd vdd pmos_slvt l=20n nfin=66  $ 8.25 times NLTp2
NRD1 rt rt rdm vss nmos_slvt l=20n nfin=704  $ self-cascode top, four times NRD2
NRD2 rdm rt rds vss nmos_lvt l=20n nfin=176  $ diode of the copy, 11 times its first size with NRT
RRD rds vss {381*rscale}  $ 0.1 V at tt at the copy's 1.5 uA a fin
NTT1 tail rt ttm vss nmos_slvt l=20n nfin=96  $ self-cascode top
NTT2 ttm rt tts vss nmos_lvt l=20n nfin=24  $ 1.1 x the load copy's current over 8.25, as the base tail
RTT tts vss {2.8k*rscale}  $ as RRD, so the mirror keeps its ratio

* BAND SWITCHING
* The slice loads sit on the filtered pload for good and a switch between vdd and
* each slice sets the band. Drivers that swung the loads' gates between vdd and pload
* leaked about 5 nA a fin into it at ss and 125 C.

* BAND SLICE 0
NG0P g0 b0 vdd vdd pmos_lvt l=20n nfin=2  $ inverter, its output holds the band switch on while b0 is high
NG0N g0 b0 vss vss nmos_lvt l=20n nfin=2  $ inverter, kept off the filtered pload
NW0p w0p g0 vdd vdd pmos_slvt l=20n nfin=9  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL0p1 outp pload l0p vdd pmos_slvt l=20n nfin=3  $ slice-0 unit times 1
NL0p2 l0p pload w0p vdd pmos_slvt l=20n nfin=3  $ series device
NW0n w0n g0 vdd vdd pmos_slvt l=20n nfin=9  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL0n1 outn pload l0n vdd pmos_slvt l=20n nfin=3  $ slice-0 unit times 1
NL0n2 l0n pload w0n vdd pmos_slvt l=20n nfin=3  $ series device
NS01 tail nswing s0a vss nmos_slvt l=20n nfin=36  $ self-cascode top
NS02 s0a nswing s0b vss nmos_lvt l=20n nfin=9  $ tail share at the base tail's ratio to its loads
NS03 s0b b0 s0c vss nmos_lvt l=20n nfin=9  $ switch, full gate drive keeps its drop small
RS0 s0c vss {4.25k*rscale}  $ as the base tail's, so the ratio holds

* BAND SLICE 1
NG1P g1 b1 vdd vdd pmos_lvt l=20n nfin=2  $ inverter, its output holds the band switch on while b1 is high
NG1N g1 b1 vss vss nmos_lvt l=20n nfin=2  $ inverter, kept off the filtered pload
NW1p w1p g1 vdd vdd pmos_slvt l=20n nfin=18  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL1p1 outp pload l1p vdd pmos_slvt l=20n nfin=6  $ slice-0 unit times 2
NL1p2 l1p pload w1p vdd pmos_slvt l=20n nfin=6  $ series device
NW1n w1n g1 vdd vdd pmos_slvt l=20n nfin=18  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL1n1 outn pload l1n vdd pmos_slvt l=20n nfin=6  $ slice-0 unit times 2
NL1n2 l1n pload w1n vdd pmos_slvt l=20n nfin=6  $ series device
NS11 tail nswing s1a vss nmos_slvt l=20n nfin=72  $ self-cascode top
NS12 s1a nswing s1b vss nmos_lvt l=20n nfin=18  $ tail share at the base tail's ratio to its loads
NS13 s1b b1 s1c vss nmos_lvt l=20n nfin=18  $ switch, full gate drive keeps its drop small
RS1 s1c vss {2.12k*rscale}  $ as the base tail's, so the ratio holds

* BAND SLICE 2
NG2P g2 b2 vdd vdd pmos_lvt l=20n nfin=2  $ inverter, its output holds the band switch on while b2 is high
NG2N g2 b2 vss vss nmos_lvt l=20n nfin=2  $ inverter, kept off the filtered pload
NW2p w2p g2 vdd vdd pmos_slvt l=20n nfin=36  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL2p1 outp pload l2p vdd pmos_slvt l=20n nfin=12  $ slice-0 unit times 4
NL2p2 l2p pload w2p vdd pmos_slvt l=20n nfin=12  $ series device
NW2n w2n g2 vdd vdd pmos_slvt l=20n nfin=36  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL2n1 outn pload l2n vdd pmos_slvt l=20n nfin=12  $ slice-0 unit times 4
NL2n2 l2n pload w2n vdd pmos_slvt l=20n nfin=12  $ series device
NS21 tail nswing s2a vss nmos_slvt l=20n nfin=144  $ self-cascode top
NS22 s2a nswing s2b vss nmos_lvt l=20n nfin=36  $ tail share at the base tail's ratio to its loads
NS23 s2b b2 s2c vss nmos_lvt l=20n nfin=36  $ switch, full gate drive keeps its drop small
RS2 s2c vss {1.06k*rscale}  $ as the base tail's, so the ratio holds

* BAND SLICE 3
NG3P g3 b3 vdd vdd pmos_lvt l=20n nfin=2  $ inverter, its output holds the band switch on while b3 is high
NG3N g3 b3 vss vss nmos_lvt l=20n nfin=2  $ inverter, kept off the filtered pload
NW3p w3p g3 vdd vdd pmos_slvt l=20n nfin=72  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL3p1 outp pload l3p vdd pmos_slvt l=20n nfin=24  $ slice-0 unit times 8
NL3p2 l3p pload w3p vdd pmos_slvt l=20n nfin=24  $ series device
NW3n w3n g3 vdd vdd pmos_slvt l=20n nfin=72  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL3n1 outn pload l3n vdd pmos_slvt l=20n nfin=24  $ slice-0 unit times 8
NL3n2 l3n pload w3n vdd pmos_slvt l=20n nfin=24  $ series device
NS31 tail nswing s3a vss nmos_slvt l=20n nfin=288  $ self-cascode top
NS32 s3a nswing s3b vss nmos_lvt l=20n nfin=72  $ tail share at the base tail's ratio to its loads
NS33 s3b b3 s3c vss nmos_lvt l=20n nfin=72  $ switch, full gate drive keeps its drop small
RS3 s3c vss {531*rscale}  $ as the base tail's, so the ratio holds

* WIRE LOAD
Cw0 outp vss {0.15f*wire}
Cw1 outn vss {0.15f*wire}
Cw2 tail vss {0.15f*wire}
Cw3 tm vss {0.15f*wire}
Cw4 lbp vss {0.15f*wire}
Cw5 lbn vss {0.15f*wire}
Cw6 ltp vss {0.15f*wire}
Cw7 ltn vss {0.15f*wire}
Cw8 rt vss {0.15f*wire}
Cw9 rtm vss {0.15f*wire}
Cw10 rdm vss {0.15f*wire}
Cw11 ttm vss {0.15f*wire}
Cw12 g0 vss {0.15f*wire}
Cw13 l0p vss {0.15f*wire}
Cw14 l0n vss {0.15f*wire}
Cw15 s0a vss {0.15f*wire}
Cw16 s0b vss {0.15f*wire}
Cw17 g1 vss {0.15f*wire}
Cw18 l1p vss {0.15f*wire}
Cw19 l1n vss {0.15f*wire}
Cw20 s1a vss {0.15f*wire}
Cw21 s1b vss {0.15f*wire}
Cw22 g2 vss {0.15f*wire}
Cw23 l2p vss {0.15f*wire}
Cw24 l2n vss {0.15f*wire}
Cw25 s2a vss {0.15f*wire}
Cw26 s2b vss {0.15f*wire}
Cw27 g3 vss {0.15f*wire}
Cw28 l3p vss {0.15f*wire}
Cw29 l3n vss {0.15f*wire}
Cw30 s3a vss {0.15f*wire}
Cw31 s3b vss {0.15f*wire}
Cw32 w0p vss {0.15f*wire}
Cw33 w0n vss {0.15f*wire}
Cw34 w1p vss {0.15f*wire}
Cw35 w1n vss {0.15f*wire}
Cw36 w2p vss {0.15f*wire}
Cw37 w2n vss {0.15f*wire}
Cw38 w3p vss {0.15f*wire}
Cw39 w3n vss {0.15f*wire}
Cw40 ts vss {0.15f*wire}
Cw41 rds vss {0.15f*wire}
Cw42 tts vss {0.15f*wire}
Cw43 s0c vss {0.15f*wire}
Cw44 s1c vss {0.15f*wire}
Cw45 s2c vss {0.15f*wire}
Cw46 s3c vss {0.15f*wire}
Cw47 lbpa vss {0.15f*wire}
Cw48 lbpb vss {0.15f*wire}
Cw49 lbna vss {0.15f*wire}
Cw50 lbnb vss {0.15f*wire}
.ends vco_cell
