.subckt vco_cell inp inn outp outn vtune b0 b1 b2 b3 pload nbias vdd vss

* INPUT PAIR
* Quadrature sets this pair. A spacing carries two converter pairs (512 fins, 1.9 mV
* sigma each), one half-cell pair (1.9 mV) and one full-cell pair (1.3 mV), 3.5 mV rss.
* Over a 0.35 V swing that is 0.58 deg sigma, so the worst of ten seeds stays near 1.5 deg.
NM1 outn inp tail vss nmos_lvt l=20n nfin=1024  $ sigma Vt 0.94 mV; pair offset 1.3 mV over a 0.35 V swing is 0.2 deg
NM2 outp inn tail vss nmos_lvt l=20n nfin=1024  $ matched to NM1

* BASE TAIL
NT1 tail nbias tm vss nmos_lvt l=20n nfin=44  $ 440 uA at 10 uA per fin, about 1.8x the base load fins for a 0.35 V swing
NT2 tm nbias vss vss nmos_lvt l=20n nfin=44  $ second device of the stack, halves the DIBL seen at the tail

* BASE LOADS ON PLOAD
NLBp1 outp pload lbp vdd pmos_lvt l=20n nfin=24  $ band 0 conductance, twelve slice-0 units
NLBp2 lbp pload vdd vdd pmos_lvt l=20n nfin=24  $ series device keeps the triode load linear and quiet
NLBn1 outn pload lbn vdd pmos_lvt l=20n nfin=24  $ band 0 conductance, twelve slice-0 units
NLBn2 lbn pload vdd vdd pmos_lvt l=20n nfin=24  $ series device keeps the triode load linear and quiet

* TUNING LOADS ON VTUNE
NLTp1 outp vtune ltp vdd pmos_slvt l=20n nfin=4  $ two slice units of range, so adjacent bands overlap by half
NLTp2 ltp vtune vdd vdd pmos_slvt l=20n nfin=4  $ slvt stays on up to vdd - 0.15 V
NLTn1 outn vtune ltn vdd pmos_slvt l=20n nfin=4  $ two slice units of range, so adjacent bands overlap by half
NLTn2 ltn vtune vdd vdd pmos_slvt l=20n nfin=4  $ slvt stays on up to vdd - 0.15 V

* BAND SLICE 0
NG0P g0 b0 vdd vdd pmos_lvt l=20n nfin=2  $ gate driver, turns the slice off at vdd
NG0N g0 b0 pload vss nmos_lvt l=20n nfin=2  $ gate driver, slice on at pload
NL0p1 outp g0 l0p vdd pmos_lvt l=20n nfin=2  $ slice-0 unit times 1
NL0p2 l0p g0 vdd vdd pmos_lvt l=20n nfin=2  $ series device
NL0n1 outn g0 l0n vdd pmos_lvt l=20n nfin=2  $ slice-0 unit times 1
NL0n2 l0n g0 vdd vdd pmos_lvt l=20n nfin=2  $ series device
NS01 tail nbias s0a vss nmos_lvt l=20n nfin=4  $ tail share that keeps the swing in this band
NS02 s0a nbias s0b vss nmos_lvt l=20n nfin=4  $ series device
NS03 s0b b0 vss vss nmos_lvt l=20n nfin=4  $ switch, full gate drive keeps its drop near 10 mV

* BAND SLICE 1
NG1P g1 b1 vdd vdd pmos_lvt l=20n nfin=2  $ gate driver, turns the slice off at vdd
NG1N g1 b1 pload vss nmos_lvt l=20n nfin=2  $ gate driver, slice on at pload
NL1p1 outp g1 l1p vdd pmos_lvt l=20n nfin=4  $ slice-0 unit times 2
NL1p2 l1p g1 vdd vdd pmos_lvt l=20n nfin=4  $ series device
NL1n1 outn g1 l1n vdd pmos_lvt l=20n nfin=4  $ slice-0 unit times 2
NL1n2 l1n g1 vdd vdd pmos_lvt l=20n nfin=4  $ series device
NS11 tail nbias s1a vss nmos_lvt l=20n nfin=8  $ tail share that keeps the swing in this band
NS12 s1a nbias s1b vss nmos_lvt l=20n nfin=8  $ series device
NS13 s1b b1 vss vss nmos_lvt l=20n nfin=8  $ switch, full gate drive keeps its drop near 10 mV

* BAND SLICE 2
NG2P g2 b2 vdd vdd pmos_lvt l=20n nfin=2  $ gate driver, turns the slice off at vdd
NG2N g2 b2 pload vss nmos_lvt l=20n nfin=2  $ gate driver, slice on at pload
NL2p1 outp g2 l2p vdd pmos_lvt l=20n nfin=8  $ slice-0 unit times 4
NL2p2 l2p g2 vdd vdd pmos_lvt l=20n nfin=8  $ series device
NL2n1 outn g2 l2n vdd pmos_lvt l=20n nfin=8  $ slice-0 unit times 4
NL2n2 l2n g2 vdd vdd pmos_lvt l=20n nfin=8  $ series device
NS21 tail nbias s2a vss nmos_lvt l=20n nfin=16  $ tail share that keeps the swing in this band
NS22 s2a nbias s2b vss nmos_lvt l=20n nfin=16  $ series device
NS23 s2b b2 vss vss nmos_lvt l=20n nfin=16  $ switch, full gate drive keeps its drop near 10 mV

* BAND SLICE 3
NG3P g3 b3 vdd vdd pmos_lvt l=20n nfin=2  $ gate driver, turns the slice off at vdd
NG3N g3 b3 pload vss nmos_lvt l=20n nfin=2  $ gate driver, slice on at pload
NL3p1 outp g3 l3p vdd pmos_lvt l=20n nfin=16  $ slice-0 unit times 8
NL3p2 l3p g3 vdd vdd pmos_lvt l=20n nfin=16  $ series device
NL3n1 outn g3 l3n vdd pmos_lvt l=20n nfin=16  $ slice-0 unit times 8
NL3n2 l3n g3 vdd vdd pmos_lvt l=20n nfin=16  $ series device
NS31 tail nbias s3a vss nmos_lvt l=20n nfin=32  $ tail share that keeps the swing in this band
NS32 s3a nbias s3b vss nmos_lvt l=20n nfin=32  $ series device
NS33 s3b b3 vss vss nmos_lvt l=20n nfin=32  $ switch, full gate drive keeps its drop near 10 mV

* WIRE LOAD
Cw0 outp vss {0.15f*wire}
Cw1 outn vss {0.15f*wire}
Cw2 tail vss {0.15f*wire}
Cw3 tm vss {0.15f*wire}
Cw4 lbp vss {0.15f*wire}
Cw5 lbn vss {0.15f*wire}
Cw6 ltp vss {0.15f*wire}
Cw7 ltn vss {0.15f*wire}
Cw8 g0 vss {0.15f*wire}
Cw9 l0p vss {0.15f*wire}
Cw10 l0n vss {0.15f*wire}
Cw11 s0a vss {0.15f*wire}
Cw12 s0b vss {0.15f*wire}
Cw13 g1 vss {0.15f*wire}
Cw14 l1p vss {0.15f*wire}
Cw15 l1n vss {0.15f*wire}
Cw16 s1a vss {0.15f*wire}
Cw17 s1b vss {0.15f*wire}
Cw18 g2 vss {0.15f*wire}
Cw19 l2p vss {0.15f*wire}
Cw20 l2n vss {0.15f*wire}
Cw21 s2a vss {0.15f*wire}
Cw22 s2b vss {0.15f*wire}
Cw23 g3 vss {0.15f*wire}
Cw24 l3p vss {0.15f*wire}
Cw25 l3n vss {0.15f*wire}
Cw26 s3a vss {0.15f*wire}
Cw27 s3b vss {0.15f*wire}
.ends vco_cell
