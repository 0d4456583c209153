div_state testbench
.include corner.spice
.include cells.spice
.include settings.spice
.options method=trap
.param fclock=2e9 select0=0 select1=0
.csparam fast = {fast}
.param refdelay=2.5e-9 refperiod=2.472136e-9

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCK AND RESET DRIVE
* The clock is the divide-by-two output's rate.
vclock clock_source 0 pulse(0 {vdd} 0 15p 15p {0.5/fclock-15p} {1/fclock})
NCP ck clock_source vdd vdd pmos_lvt l=20n nfin=6
NCN ck clock_source 0 0 nmos_lvt l=20n nfin=2
vreset reset_source 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
NRP rstb reset_source vdd vdd pmos_lvt l=20n nfin=2
NRN rstb reset_source 0 0 nmos_lvt l=20n nfin=1

* REFERENCE
* The driver inverts, so ref falls at refdelay and every period after.
vref ref_source 0 pulse(0 {vdd} {refdelay} 20p 20p {refperiod/2-20p} {refperiod})
NFP ref ref_source vdd vdd pmos_lvt l=20n nfin=4
NFN ref ref_source 0 0 nmos_lvt l=20n nfin=2

* RATIO SELECT
vsel0 nsel0 0 {select0*vdd}
vsel1 nsel1 0 {select1*vdd}

* BLOCKS
Xdiv ck nsel0 nsel1 rstb out pre1 pre2 count0 count1 vdd 0 div_tspc
Xstate ck ref pre1 pre2 count0 count1 capture ds0 ds1 ds2 ds3 vdd 0 div_state

* LOADS
* The detector's input on the divider output, and a logic input on the strobe and on each
* state bit.
NLP out_load out vdd vdd pmos_lvt l=20n nfin=4
NLN out_load out 0 0 nmos_lvt l=20n nfin=2
NLCP capture_load capture vdd vdd pmos_lvt l=20n nfin=2
NLCN capture_load capture 0 0 nmos_lvt l=20n nfin=2
NL0P ds0_load ds0 vdd vdd pmos_lvt l=20n nfin=2
NL0N ds0_load ds0 0 0 nmos_lvt l=20n nfin=2
NL1P ds1_load ds1 vdd vdd pmos_lvt l=20n nfin=2
NL1N ds1_load ds1 0 0 nmos_lvt l=20n nfin=2
NL2P ds2_load ds2 vdd vdd pmos_lvt l=20n nfin=2
NL2N ds2_load ds2 0 0 nmos_lvt l=20n nfin=2
NL3P ds3_load ds3 vdd vdd pmos_lvt l=20n nfin=2
NL3N ds3_load ds3 0 0 nmos_lvt l=20n nfin=2

.control
* N = 16, 18 and 20 at 4.0, 4.5 and 5.0 GHz, 11 reference falls each. Falls are seven
* clock periods and 20 ps apart, so they visit every state of all three ratios and sweep
* from 30 ps before a rising clock edge to 170 ps after it. That covers the arming
* flip-flop's aperture and the lock case, where refclk falls one divider delay (77 to
* 139 ps) after a rising edge.
* A nonzero fast runs every ratio at that clock rate instead, the search's fastest band.
* The operating point does not converge with the divider's dynamic nodes, so each run
* starts from uic and the 1 ns reset settles the nodes, as in the div_tspc testbench.
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach ratio 16 18 20
  let frequency = $ratio*125e6
  if fast > 0
    let frequency = fast
  end
  let code = $ratio/2 - 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2)
  let delay = (floor(2.5e-9*frequency - 0.5) + 0.5)/frequency - 30e-12
  let period = 7/frequency + 20e-12
  let stop = 1e-10*ceil((delay + 10.5*period)/1e-10)
  alterparam fclock=$&frequency
  alterparam select0=$&bit0
  alterparam select1=$&bit1
  alterparam refdelay=$&delay
  alterparam refperiod=$&period
  reset
  tran 1p $&stop 0 1p uic
  wrdata state_{$ratio}.txt v(ck) v(out) v(ref) v(capture) v(ds0) v(ds1) v(ds2) v(ds3)
  echo "ratio=$ratio written=state_{$ratio}.txt"
  destroy all
end
.endc
.end
