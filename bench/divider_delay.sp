TSPC divider clock-to-output delay at one ratio
.include corner.spice
.include cells.spice
.include settings.spice
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCK AND RESET DRIVE
* The clock comes through an inverter with real edges, as from the converter.
vclock clock_source 0 pulse(0 {vdd} 0 15p 15p {0.5/fclock-15p} {1/fclock})
NCP ck clock_source vdd vdd pmos_lvt l=20n nfin=6 $ converter output stage
NCN ck clock_source 0 0 nmos_lvt l=20n nfin=2 $ converter output stage
vreset reset_source 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
NRP rstb reset_source vdd vdd pmos_lvt l=20n nfin=2 $ logic drive
NRN rstb reset_source 0 0 nmos_lvt l=20n nfin=1 $ logic drive

* RATIO SELECT
vsel0 nsel0 0 {select0*vdd}
vsel1 nsel1 0 {select1*vdd}

* BLOCK AND DETECTOR INPUT LOAD
Xdiv ck nsel0 nsel1 rstb out pre1 pre2 count0 count1 vdd 0 div_tspc
NLP out_load out vdd vdd pmos_lvt l=20n nfin=4 $ detector input
NLN out_load out 0 0 nmos_lvt l=20n nfin=2 $ detector input

* The operating point does not converge at ff, so the run starts from uic and the
* 1 ns reset settles the nodes.
.tran 1p {tstop} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata divider.txt v(ck) v(out)
.endc
.end
