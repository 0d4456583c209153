.subckt preset pre sel0 sel1 vctrl zero vdd vss

* SELECT DECODE
NPI0 sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
NNI0 sel0b sel0 vss vss nmos_lvt l=20n nfin=1 $ logic inverter
NPI1 sel1b sel1 vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
NNI1 sel1b sel1 vss vss nmos_lvt l=20n nfin=1 $ logic inverter
NPIP preb pre vdd vdd pmos_lvt l=20n nfin=24 $ drives the 480-fin ladder switch
NNIP preb pre vss vss nmos_lvt l=20n nfin=24 $ drives the 480-fin ladder switch

* low when pre and not sel1 and not sel0
NPL1 lowb pre vdd vdd pmos_lvt l=20n nfin=1 $ NAND3
NPL2 lowb sel1b vdd vdd pmos_lvt l=20n nfin=1 $ NAND3
NPL3 lowb sel0b vdd vdd pmos_lvt l=20n nfin=1 $ NAND3
NNL1 lowb pre mid_l1 vss nmos_lvt l=20n nfin=2 $ NAND3, three-high stack
NNL2 mid_l1 sel1b mid_l2 vss nmos_lvt l=20n nfin=2 $ NAND3, three-high stack
NNL3 mid_l2 sel0b vss vss nmos_lvt l=20n nfin=2 $ NAND3, three-high stack
NPL4 low_on lowb vdd vdd pmos_lvt l=20n nfin=8 $ drives the gates of both switch sets
NNL4 low_on lowb vss vss nmos_lvt l=20n nfin=8 $ drives the gates of both switch sets

* high when pre and sel1 and not sel0
NPH1 highb pre vdd vdd pmos_lvt l=20n nfin=1 $ NAND3
NPH2 highb sel1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND3
NPH3 highb sel0b vdd vdd pmos_lvt l=20n nfin=1 $ NAND3
NNH1 highb pre mid_h1 vss nmos_lvt l=20n nfin=2 $ NAND3, three-high stack
NNH2 mid_h1 sel1 mid_h2 vss nmos_lvt l=20n nfin=2 $ NAND3, three-high stack
NNH3 mid_h2 sel0b vss vss nmos_lvt l=20n nfin=2 $ NAND3, three-high stack
NPH4 high_on highb vdd vdd pmos_lvt l=20n nfin=8 $ drives the gates of both switch sets
NNH4 high_on highb vss vss nmos_lvt l=20n nfin=8 $ drives the gates of both switch sets

* centre when pre and sel0
NPC1 centreb pre vdd vdd pmos_lvt l=20n nfin=1 $ NAND2
NPC2 centreb sel0 vdd vdd pmos_lvt l=20n nfin=1 $ NAND2
NNC1 centreb pre mid_c1 vss nmos_lvt l=20n nfin=2 $ NAND2, two-high stack
NNC2 mid_c1 sel0 vss vss nmos_lvt l=20n nfin=2 $ NAND2, two-high stack
NPC4 centre_on centreb vdd vdd pmos_lvt l=20n nfin=8 $ drives the gates of both switch sets
NNC4 centre_on centreb vss vss nmos_lvt l=20n nfin=8 $ drives the gates of both switch sets

* LADDER
* The ladder is 1.2 kohm end to end, so that the far tap change settles the
* filter's 9 pF zero capacitor and vctrl to 1 mV within the search's 8 settle
* cycles at ss. It draws 580 uA, and only while pre is high. The enable switches
* do not follow rscale, so they are kept near 1% of the ladder.
NPS top preb vdd vdd pmos_lvt l=20n nfin=480 $ about 15 ohm, taken out of R1
NNS bottom pre vss vss nmos_lvt l=20n nfin=480 $ about 11 ohm, taken out of R4
R1 top tap_high {328*rscale} $ high tap at vdd - 0.20 V
R2 tap_high tap_centre {258*rscale} $ centre tap at vdd/2
R3 tap_centre tap_low {258*rscale} $ equal to R2
R4 tap_low bottom {332*rscale} $ low tap at 0.20 V

* TAP SWITCHES
* Each half of each gate is a T-switch, two devices in series whose middle is
* pulled to the rail that turns the vctrl-side device off harder (vdd under an
* nmos, vss under a pmos). Over the lock range that device then has at least
* 0.20 V of reverse gate bias, where a single switch next to the floating ladder
* leaked 33 nA into vctrl at ss.
NNTL1 tap_low low_on mid_ntl vss nmos_lvt l=20n nfin=64 $ twice the fins of a single switch, same on-resistance in series
NNTL2 mid_ntl low_on vctrl vss nmos_lvt l=20n nfin=64 $ matches NNTL1
NPTLU mid_ntl low_on vdd vdd pmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive
NPTL1 tap_low lowb mid_ptl vdd pmos_lvt l=20n nfin=64 $ TG partner
NPTL2 mid_ptl lowb vctrl vdd pmos_lvt l=20n nfin=64 $ TG partner
NNTLD mid_ptl lowb vss vss nmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive
NNTC1 tap_centre centre_on mid_ntc vss nmos_lvt l=20n nfin=64 $ TG at mid-supply, both halves needed
NNTC2 mid_ntc centre_on vctrl vss nmos_lvt l=20n nfin=64 $ TG at mid-supply, both halves needed
NPTCU mid_ntc centre_on vdd vdd pmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive
NPTC1 tap_centre centreb mid_ptc vdd pmos_lvt l=20n nfin=64 $ TG at mid-supply, both halves needed
NPTC2 mid_ptc centreb vctrl vdd pmos_lvt l=20n nfin=64 $ TG at mid-supply, both halves needed
NNTCD mid_ptc centreb vss vss nmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive
NNTH1 tap_high high_on mid_nth vss nmos_lvt l=20n nfin=64 $ TG partner
NNTH2 mid_nth high_on vctrl vss nmos_lvt l=20n nfin=64 $ TG partner
NPTHU mid_nth high_on vdd vdd pmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive
NPTH1 tap_high highb mid_pth vdd pmos_lvt l=20n nfin=64 $ twice the fins of a single switch, same on-resistance in series
NPTH2 mid_pth highb vctrl vdd pmos_lvt l=20n nfin=64 $ matches NPTH1
NNTHD mid_pth highb vss vss nmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive

* ZERO SWITCHES
* The same T-switches hold the zero node on the tap, so C1 starts each count
* at the tap with vctrl. They are three times wider because C1 is most of the load.
NNZTL1 tap_low low_on mid_zntl vss nmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NNZTL2 mid_zntl low_on zero vss nmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NPZTLU mid_zntl low_on vdd vdd pmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive
NPZTL1 tap_low lowb mid_zptl vdd pmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NPZTL2 mid_zptl lowb zero vdd pmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NNZTLD mid_zptl lowb vss vss nmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive
NNZTC1 tap_centre centre_on mid_zntc vss nmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NNZTC2 mid_zntc centre_on zero vss nmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NPZTCU mid_zntc centre_on vdd vdd pmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive
NPZTC1 tap_centre centreb mid_zptc vdd pmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NPZTC2 mid_zptc centreb zero vdd pmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NNZTCD mid_zptc centreb vss vss nmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive
NNZTH1 tap_high high_on mid_znth vss nmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NNZTH2 mid_znth high_on zero vss nmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NPZTHU mid_znth high_on vdd vdd pmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive
NPZTH1 tap_high highb mid_zpth vdd pmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NPZTH2 mid_zpth highb zero vdd pmos_lvt l=20n nfin=192 $ three times the vctrl switch for the 9 pF zero capacitor
NNZTHD mid_zpth highb vss vss nmos_lvt l=20n nfin=2 $ holds the middle, no edge to drive

* WIRE LOADS
Cw_sel0b sel0b vss {0.15f*wire}
Cw_sel1b sel1b vss {0.15f*wire}
Cw_preb preb vss {0.15f*wire}
Cw_lowb lowb vss {0.15f*wire}
Cw_low_on low_on vss {0.15f*wire}
Cw_highb highb vss {0.15f*wire}
Cw_high_on high_on vss {0.15f*wire}
Cw_centreb centreb vss {0.15f*wire}
Cw_centre_on centre_on vss {0.15f*wire}
Cw_mid_l1 mid_l1 vss {0.15f*wire}
Cw_mid_l2 mid_l2 vss {0.15f*wire}
Cw_mid_h1 mid_h1 vss {0.15f*wire}
Cw_mid_h2 mid_h2 vss {0.15f*wire}
Cw_mid_c1 mid_c1 vss {0.15f*wire}
Cw_top top vss {0.15f*wire}
Cw_bottom bottom vss {0.15f*wire}
Cw_tap_high tap_high vss {0.15f*wire}
Cw_tap_centre tap_centre vss {0.15f*wire}
Cw_tap_low tap_low vss {0.15f*wire}
Cw_mid_ntl mid_ntl vss {0.15f*wire}
Cw_mid_ptl mid_ptl vss {0.15f*wire}
Cw_mid_ntc mid_ntc vss {0.15f*wire}
Cw_mid_ptc mid_ptc vss {0.15f*wire}
Cw_mid_nth mid_nth vss {0.15f*wire}
Cw_mid_pth mid_pth vss {0.15f*wire}
Cw_vctrl vctrl vss {0.15f*wire}
Cw_mid_zntl mid_zntl vss {0.15f*wire}
Cw_mid_zptl mid_zptl vss {0.15f*wire}
Cw_mid_zntc mid_zntc vss {0.15f*wire}
Cw_mid_zptc mid_zptc vss {0.15f*wire}
Cw_mid_znth mid_znth vss {0.15f*wire}
Cw_mid_zpth mid_zpth vss {0.15f*wire}
Cw_zero zero vss {0.15f*wire}
.ends preset
