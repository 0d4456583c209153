.subckt div2 ckp ckn outp outn nbias vdd vss

* CLOCK COUPLING
* The ring output sits near vdd, so the clock is AC-coupled onto gates held at nbias.
* The clock pairs then have a real tail and switch fully.
CCP ckp clock_p {10f*cscale}  $ about 4 fF of clock gates behind it, so two thirds of the ring swing passes
CCN ckn clock_n {10f*cscale}  $ matched to CCP
RBP clock_p nbias {20k*rscale}  $ high-pass corner near 0.6 GHz, well below the slowest band
RBN clock_n nbias {20k*rscale}  $ matched to RBP, the two currents cancel at nbias

* LATCH BALANCE
* The hold side of each latch is made stronger than the track side. With matched pairs
* the held-low output sits close to the tail and the hold path runs in triode, so at ss
* a latch opened while the clock still favoured hold by 0.23 V. Both latches were then
* open through the ring's slow edges and the divider ran at its own rate.

* MASTER LATCH, TRACKS WHILE CKP IS HIGH
RMP vdd master_p {1.3k*rscale}  $ 0.42 V swing at 300 uA, close to the ring's own levels
RMN vdd master_n {1.3k*rscale}  $ matched to RMP
NMD1 master_n outn master_track vss nmos_lvt l=20n nfin=24  $ below the hold pair, so the latch holds until the clock has crossed
NMD2 master_p outp master_track vss nmos_lvt l=20n nfin=24  $ matched to NMD1
NMH1 master_n master_p master_hold vss nmos_lvt l=20n nfin=64  $ large, it runs in triode and must still sink the whole tail
NMH2 master_p master_n master_hold vss nmos_lvt l=20n nfin=64  $ matched to NMH1
NMC1 master_track clock_p master_tail vss nmos_lvt l=20n nfin=16  $ track side, a quarter of the hold side
NMC2 master_hold clock_n master_tail vss nmos_lvt l=20n nfin=64  $ hold side, sized with NMH1 to open the latch only after the crossing
NMT1 master_tail nbias master_mid vss nmos_lvt l=20n nfin=40  $ 40 fins, not 30, as the stack sees only 0.15 V and gives 7.6 uA per fin
NMT2 master_mid nbias vss vss nmos_lvt l=20n nfin=40  $ second device of the stack

* SLAVE LATCH, TRACKS WHILE CKN IS HIGH
RSP vdd outp {1.3k*rscale}  $ as RMP, settles the converter's 512-fin input in time at 3.6 GHz
RSN vdd outn {1.3k*rscale}  $ matched to RSP
NSD1 outn master_p slave_track vss nmos_lvt l=20n nfin=24  $ as NMD1
NSD2 outp master_n slave_track vss nmos_lvt l=20n nfin=24  $ matched to NSD1
NSH1 outn outp slave_hold vss nmos_lvt l=20n nfin=64  $ as NMH1
NSH2 outp outn slave_hold vss nmos_lvt l=20n nfin=64  $ matched to NSH1
NSC1 slave_track clock_n slave_tail vss nmos_lvt l=20n nfin=16  $ as NMC1
NSC2 slave_hold clock_p slave_tail vss nmos_lvt l=20n nfin=64  $ as NMC2
NST1 slave_tail nbias slave_mid vss nmos_lvt l=20n nfin=40  $ as NMT1
NST2 slave_mid nbias vss vss nmos_lvt l=20n nfin=40  $ second device of the stack

* WIRE LOAD
Cw_clock_p clock_p vss {0.15f*wire}
Cw_clock_n clock_n vss {0.15f*wire}
Cw_master_p master_p vss {0.15f*wire}
Cw_master_n master_n vss {0.15f*wire}
Cw_master_track master_track vss {0.15f*wire}
Cw_master_hold master_hold vss {0.15f*wire}
Cw_master_tail master_tail vss {0.15f*wire}
Cw_master_mid master_mid vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_slave_track slave_track vss {0.15f*wire}
Cw_slave_hold slave_hold vss {0.15f*wire}
Cw_slave_tail slave_tail vss {0.15f*wire}
Cw_slave_mid slave_mid vss {0.15f*wire}
.ends div2
