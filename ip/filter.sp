.subckt filter vctrl vtune vdd
* Every capacitor returns to vdd, so vtune follows supply ripple and the ring
* loads on vtune keep their source-gate voltage.

* MAIN ZERO
R1 vctrl zero {7.0k*rscale}  $ 12.5 MHz crossover with 100 uA and 2 GHz/V at N = 18
C1 zero vdd {9p*cscale}  $ zero at 2.5 MHz, a fifth of the crossover

* RIPPLE POLE
C2 vctrl vdd {0.3p*cscale}  $ pole near 75 MHz, six times the crossover

* THIRD POLE
R3 vctrl vtune {5k*rscale}  $ with C3, pole near 100 MHz
C3 vtune vdd {0.32p*cscale}  $ small next to C2, so the third pole barely moves the margin

* WIRE LOAD
Cw0 zero vdd {0.15f*wire}
Cw1 vctrl vdd {0.15f*wire}
Cw2 vtune vdd {0.15f*wire}
.ends filter
