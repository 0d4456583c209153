.subckt filter vctrl zero vtune vdd
* Every capacitor returns to vdd, so vtune follows supply ripple and the ring
* loads on vtune keep their source-gate voltage. The zero node is a port so that
* the preset can hold it on the tap with vctrl.

* MAIN ZERO
R1 vctrl zero {7.0k*rscale}  $ 11.3 MHz crossover with the trimmed pump at N = 18
C1 zero vdd {9p*cscale}  $ zero at 2.5 MHz, a fifth of the crossover

* RIPPLE POLE
C2 vctrl vdd {0.2p*cscale}  $ pole near 115 MHz, ten times the crossover

* THIRD POLE
R3 vctrl vtune {3k*rscale}  $ with C3, pole near 660 MHz
C3 vtune vdd {0.08p*cscale}  $ well under C2, so the third pole costs about 1 deg

* WIRE LOAD
Cw0 zero vdd {0.15f*wire}
Cw1 vctrl vdd {0.15f*wire}
Cw2 vtune vdd {0.15f*wire}
.ends filter
