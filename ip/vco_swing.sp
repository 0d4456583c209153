.subckt vco_swing vtune b0 b1 b2 b3 pload ntail nswing vdd vss

* SWING REFERENCE
* The divider's ratio alone sets the swing, so it holds over the passives' spread.
RT vdd vref {28.5k*rscale}  $ top of the divider, vdd - vref is 0.285 vdd
RB vref vss {71.5k*rscale}  $ 7 uA at tt
CR vref vdd {0.5p*cscale}  $ vref follows vdd above the loop's bandwidth, as rep does

* TOP OF THE WINDOW
* At ff and -40 C the slvt tuning loads are off above vdd - 0.2 V, which left the last
* segment of the window with no tuning gain. This follower draws from vref once vtune
* passes its threshold, so the swing rises a few percent towards the top of the window
* and the ring slows there.
NV vref vtune vs vss nmos_rvt l=20n nfin=1  $ rvt, so it stays off below mid-window at the hot corners
RV vs vss {330k*rscale}  $ 3 uS into vref's 20 kohm, about -0.1 GHz/V in the last segment at ff

* REPLICA OF A FULL CELL AT THE SWING'S PEAK
* The loads below are two full cells' one side and the tails a full and a half cell's,
* with the pair fully steered. The ring tails then carry 4/3 of what their loads pass at
* a drop of vdd - vref. The swing follows that ratio to the loads' current near 0.2 V,
* whatever the knee of their curve, and a ratio of 1.3 gives about 200 mV.
NM1 rep vdd rtail vss nmos_lvt l=20n nfin=1536  $ the conducting pair devices of a full and a half cell

NT1 rtail nswing tm vss nmos_slvt l=20n nfin=552  $ base tail of a full and a half cell
NT2 tm nswing ts vss nmos_lvt l=20n nfin=138  $ base tail of a full and a half cell
RDT ts vss {277*rscale}  $ the ring tails' 0.1 V at tt, so they copy this tail

NLB1 rep pload lb vdd pmos_slvt l=20n nfin=120  $ as the ring's base loads
NLB1b lb pload lba vdd pmos_slvt l=20n nfin=120  $ four high
NLB1c lba pload lbb vdd pmos_slvt l=20n nfin=120  $ four high
NLB2 lbb pload vdd vdd pmos_slvt l=20n nfin=120  $ four high
NLT1 rep vtune lt vdd pmos_slvt l=20n nfin=16  $ tuning load of two full cells
NLT2 lt vtune vdd vdd pmos_slvt l=20n nfin=16  $ tuning load of two full cells

NRT1 rt vtune rtm vdd pmos_slvt l=20n nfin=12  $ tuning tail share of a full and a half cell
NRT2 rtm vtune vdd vdd pmos_slvt l=20n nfin=12  $ tuning tail share of a full and a half cell
NRD1 rt rt rdm vss nmos_slvt l=20n nfin=384  $ tuning tail share of a full and a half cell, four times wide for matching
NRD2 rdm rt rds vss nmos_lvt l=20n nfin=96  $ tuning tail share of a full and a half cell, four times wide for matching
RRD rds vss {2.08k*rscale}  $ 0.1 V at tt at its 0.5 uA a fin
NTT1 rtail rt ttm vss nmos_slvt l=20n nfin=432  $ tuning tail share, 27:24 to NRD as before
NTT2 ttm rt tts vss nmos_lvt l=20n nfin=108  $ tuning tail share, 27:24 to NRD as before
RTT tts vss {1.85k*rscale}  $ as RRD

NG0P g0 b0 vdd vdd pmos_lvt l=20n nfin=2  $ inverter, its output holds the band switch on while b0 is high
NG0N g0 b0 vss vss nmos_lvt l=20n nfin=2  $ inverter, kept off the filtered pload
NW0 w0 g0 vdd vdd pmos_slvt l=20n nfin=18  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL01 rep pload l0 vdd pmos_slvt l=20n nfin=6  $ slice 0 of two full cells
NL02 l0 pload w0 vdd pmos_slvt l=20n nfin=6  $ slice 0 of two full cells
NS01 rtail nswing s0a vss nmos_slvt l=20n nfin=54  $ slice 0 of a full and a half cell
NS02 s0a nswing s0b vss nmos_lvt l=20n nfin=13  $ slice 0 of a full and a half cell
NS03 s0b b0 s0c vss nmos_lvt l=20n nfin=13  $ slice 0 of a full and a half cell
RS0 s0c vss {2.94k*rscale}  $ as RDT

NG1P g1 b1 vdd vdd pmos_lvt l=20n nfin=2  $ inverter, its output holds the band switch on while b1 is high
NG1N g1 b1 vss vss nmos_lvt l=20n nfin=2  $ inverter, kept off the filtered pload
NW1 w1 g1 vdd vdd pmos_slvt l=20n nfin=36  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL11 rep pload l1 vdd pmos_slvt l=20n nfin=12  $ slice 1 of two full cells
NL12 l1 pload w1 vdd pmos_slvt l=20n nfin=12  $ slice 1 of two full cells
NS11 rtail nswing s1a vss nmos_slvt l=20n nfin=108  $ slice 1 of a full and a half cell
NS12 s1a nswing s1b vss nmos_lvt l=20n nfin=27  $ slice 1 of a full and a half cell
NS13 s1b b1 s1c vss nmos_lvt l=20n nfin=27  $ slice 1 of a full and a half cell
RS1 s1c vss {1.42k*rscale}  $ as RDT

NG2P g2 b2 vdd vdd pmos_lvt l=20n nfin=2  $ inverter, its output holds the band switch on while b2 is high
NG2N g2 b2 vss vss nmos_lvt l=20n nfin=2  $ inverter, kept off the filtered pload
NW2 w2 g2 vdd vdd pmos_slvt l=20n nfin=72  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL21 rep pload l2 vdd pmos_slvt l=20n nfin=24  $ slice 2 of two full cells
NL22 l2 pload w2 vdd pmos_slvt l=20n nfin=24  $ slice 2 of two full cells
NS21 rtail nswing s2a vss nmos_slvt l=20n nfin=216  $ slice 2 of a full and a half cell
NS22 s2a nswing s2b vss nmos_lvt l=20n nfin=54  $ slice 2 of a full and a half cell
NS23 s2b b2 s2c vss nmos_lvt l=20n nfin=54  $ slice 2 of a full and a half cell
RS2 s2c vss {708*rscale}  $ as RDT

NG3P g3 b3 vdd vdd pmos_lvt l=20n nfin=2  $ inverter, its output holds the band switch on while b3 is high
NG3N g3 b3 vss vss nmos_lvt l=20n nfin=2  $ inverter, kept off the filtered pload
NW3 w3 g3 vdd vdd pmos_slvt l=20n nfin=144  $ band switch at the top, three times the load keeps 91% of the slice's conductance
NL31 rep pload l3 vdd pmos_slvt l=20n nfin=48  $ slice 3 of two full cells
NL32 l3 pload w3 vdd pmos_slvt l=20n nfin=48  $ slice 3 of two full cells
NS31 rtail nswing s3a vss nmos_slvt l=20n nfin=432  $ slice 3 of a full and a half cell
NS32 s3a nswing s3b vss nmos_lvt l=20n nfin=108  $ slice 3 of a full and a half cell
NS33 s3b b3 s3c vss nmos_lvt l=20n nfin=108  $ slice 3 of a full and a half cell
RS3 s3c vss {354*rscale}  $ as RDT

* AMPLIFIER
* A symmetrical OTA drives nswing up when rep rises above vref. Its inputs sit near
* vdd - 0.18 V, so the pair is slvt and its loads are slvt diodes at a low density to
* leave the pair some drain-source voltage.
NAT1 at ntail atm vss nmos_slvt l=20n nfin=32  $ self-cascode top, as the ring tails
NAT2 atm ntail vss vss nmos_lvt l=20n nfin=8  $ 16 uA at tt, 2 uA a fin as ntail
NIP pa rep at vss nmos_slvt l=20n nfin=256  $ 1.9 mV sigma Vt, deep in weak inversion so its gm holds
NIN pb vref at vss nmos_slvt l=20n nfin=256  $ matched to NIP
NPA pa pa vdd vdd pmos_slvt l=20n nfin=128  $ diode at 0.06 uA a fin, its offset reaches nswing as the pair's
NPB pb pb vdd vdd pmos_slvt l=20n nfin=128  $ matched to NPA
NPO nswing pa vdd vdd pmos_slvt l=20n nfin=128  $ sources into nswing, 1:1
NPM mb pb vdd vdd pmos_slvt l=20n nfin=128  $ 1:1 into the sink's diode
NND mb mb snd vss nmos_lvt l=20n nfin=32  $ sink's diode, 0.25 uA a fin; at 8 fins and undegenerated it held the largest share of the offset
RND snd vss {6.2k*rscale}  $ 50 mV at tt, halves the sink's offset
NNO nswing mb sno vss nmos_lvt l=20n nfin=32  $ sinks from nswing, 1:1
RNO sno vss {6.2k*rscale}  $ matches RND
CC nswing vss {0.4p*cscale}  $ dominant pole with the tail gates; at 1 pF the degenerated tails left the swing unsettled 2 ns after a vtune step at ff with high passives

* WIRE LOAD
Cw0 vref vss {0.15f*wire}
Cw1 rep vss {0.15f*wire}
Cw2 rtail vss {0.15f*wire}
Cw3 tm vss {0.15f*wire}
Cw4 lb vss {0.15f*wire}
Cw5 lt vss {0.15f*wire}
Cw6 rt vss {0.15f*wire}
Cw7 rtm vss {0.15f*wire}
Cw8 rdm vss {0.15f*wire}
Cw9 ttm vss {0.15f*wire}
Cw10 g0 vss {0.15f*wire}
Cw11 l0 vss {0.15f*wire}
Cw12 s0a vss {0.15f*wire}
Cw13 s0b vss {0.15f*wire}
Cw14 g1 vss {0.15f*wire}
Cw15 l1 vss {0.15f*wire}
Cw16 s1a vss {0.15f*wire}
Cw17 s1b vss {0.15f*wire}
Cw18 g2 vss {0.15f*wire}
Cw19 l2 vss {0.15f*wire}
Cw20 s2a vss {0.15f*wire}
Cw21 s2b vss {0.15f*wire}
Cw22 g3 vss {0.15f*wire}
Cw23 l3 vss {0.15f*wire}
Cw24 s3a vss {0.15f*wire}
Cw25 s3b vss {0.15f*wire}
Cw26 at vss {0.15f*wire}
Cw27 atm vss {0.15f*wire}
Cw28 pa vss {0.15f*wire}
Cw29 pb vss {0.15f*wire}
Cw30 mb vss {0.15f*wire}
Cw31 vs vss {0.15f*wire}
Cw32 w0 vss {0.15f*wire}
Cw33 w1 vss {0.15f*wire}
Cw34 w2 vss {0.15f*wire}
Cw35 w3 vss {0.15f*wire}
Cw36 snd vss {0.15f*wire}
Cw37 sno vss {0.15f*wire}
Cw38 ts vss {0.15f*wire}
Cw39 rds vss {0.15f*wire}
Cw40 tts vss {0.15f*wire}
Cw41 s0c vss {0.15f*wire}
Cw42 s1c vss {0.15f*wire}
Cw43 s2c vss {0.15f*wire}
Cw44 s3c vss {0.15f*wire}
Cw45 lba vss {0.15f*wire}
Cw46 lbb vss {0.15f*wire}
.ends vco_swing
