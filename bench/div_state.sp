div_state testbench
.include corner.spice
.include cells.spice
.options method=trap
.param fclock=2e9 select0=0 select1=0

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
* The driver inverts, so the latch sees ref fall at 4.5 ns and every period after. The
* period is 0.618 of the divider's 4 ns, so the samples spread evenly over the divider
* period, both over its phases and within a clock period. That puts the reference near
* 400 MHz, which shortens the run against 250 MHz and still leaves the latch and decode
* more than 1 ns.
vref ref_source 0 pulse(0 {vdd} 4.5n 20p 20p 1.216068n 2.472136n)
NFP ref ref_source vdd vdd pmos_lvt l=20n nfin=4
NFN ref ref_source 0 0 nmos_lvt l=20n nfin=2

* RATIO SELECT
vsel0 nsel0 0 {select0*vdd}
vsel1 nsel1 0 {select1*vdd}

* BLOCKS
Xdiv ck nsel0 nsel1 rstb out pre1 pre2 count0 count1 vdd 0 div_tspc
Xstate ref pre1 pre2 count0 count1 nsel0 nsel1 dp0 dp1 dp2 dp3 vdd 0 div_state

* LOADS
* The detector's input on the divider output and a logic input on each phase bit.
NLP out_load out vdd vdd pmos_lvt l=20n nfin=4
NLN out_load out 0 0 nmos_lvt l=20n nfin=2
NL0P dp0_load dp0 vdd vdd pmos_lvt l=20n nfin=2
NL0N dp0_load dp0 0 0 nmos_lvt l=20n nfin=2
NL1P dp1_load dp1 vdd vdd pmos_lvt l=20n nfin=2
NL1N dp1_load dp1 0 0 nmos_lvt l=20n nfin=2
NL2P dp2_load dp2 vdd vdd pmos_lvt l=20n nfin=2
NL2N dp2_load dp2 0 0 nmos_lvt l=20n nfin=2
NL3P dp3_load dp3 vdd vdd pmos_lvt l=20n nfin=2
NL3N dp3_load dp3 0 0 nmos_lvt l=20n nfin=2

.control
* N = 16, 18 and 20 at 4.0, 4.5 and 5.0 GHz, 12 samples each. The operating point does
* not converge with the divider's dynamic nodes, so each run starts from uic and the
* 1 ns reset settles the nodes, as in the div_tspc testbench.
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach ratio 16 18 20
  let frequency = $ratio*125e6
  let code = $ratio/2 - 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2)
  let stop = 4.5e-9 + 12.5*2.472136e-9
  alterparam fclock=$&frequency
  alterparam select0=$&bit0
  alterparam select1=$&bit1
  reset
  tran 1p $&stop 0 1p uic
  wrdata state_{$ratio}.txt v(ck) v(out) v(ref) v(dp0) v(dp1) v(dp2) v(dp3)
  echo "ratio=$ratio written=state_{$ratio}.txt"
  destroy all
end
.endc
.end
