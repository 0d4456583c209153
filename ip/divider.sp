.subckt divider ckp ckn nsel0 nsel1 rstb div pre1 pre2 count0 count1 half_clock nbias vdd vss

* DIVIDE BY TWO
Xhalf ckp ckn half_p half_n nbias vdd vss div2

* CONVERTER
Xconvert half_p half_n half_clock nbias vdd vss cml2cmos

* DIVIDE BY 8, 9 OR 10
* The prescaler and counter states and the TSPC clock go out to the state capture (div_state).
Xcount half_clock nsel0 nsel1 rstb div pre1 pre2 count0 count1 vdd vss div_tspc

* WIRE LOAD
Cw_half_p half_p vss {0.15f*wire}
Cw_half_n half_n vss {0.15f*wire}
Cw_half_clock half_clock vss {0.15f*wire}
Cw_div div vss {0.15f*wire}
.ends divider
