div_tspc testbench
.include corner.spice
.include cells.spice
.options method=trap
.param fclock=2e9 select0=0 select1=0

* SUPPLIES
vdd vdd 0 {vdd}
vdd_block vdd_block 0 {vdd}

* CLOCK AND RESET DRIVE
vclock clock_source 0 pulse(0 {vdd} 0 15p 15p {0.5/fclock-15p} {1/fclock})
NCP ck clock_source vdd vdd pmos_lvt l=20n nfin=6
NCN ck clock_source 0 0 nmos_lvt l=20n nfin=2
vreset reset_source 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
NRP rstb reset_source vdd vdd pmos_lvt l=20n nfin=2
NRN rstb reset_source 0 0 nmos_lvt l=20n nfin=1

* RATIO SELECT
vsel0 nsel0 0 {select0*vdd}
vsel1 nsel1 0 {select1*vdd}

* BLOCK
Xdiv ck nsel0 nsel1 rstb out pre1 pre2 count0 count1 vdd_block 0 div_tspc

* DETECTOR INPUT LOAD
NLP out_load out vdd vdd pmos_lvt l=20n nfin=4
NLN out_load out 0 0 nmos_lvt l=20n nfin=2

.control
* Code 3 must divide by 10 like code 2. The operating point does not converge at ff,
* so every run starts from uic and the 1 ns reset settles the nodes. 4.0 GHz is half
* the top of the fastest band over the corners and their crossings (7.9 GHz).
foreach frequency 2.0e9 2.25e9 2.5e9 3.6e9 4.0e9
  foreach code 0 1 2 3
    let bit0 = $code - 2*floor($code/2)
    let bit1 = floor($code/2)
    let expected = 8 + $code - floor($code/3)
    let stop = 1.2e-9 + 3.5*expected/$frequency
    alterparam fclock=$frequency
    alterparam select0=$&bit0
    alterparam select1=$&bit1
    reset
    tran 1p $&stop 0 1p uic
    let half = v(vdd)[0]/2
    let first = 0
    let second = 0
    let fall = 0
    meas tran first when v(out)=$&half rise=2
    meas tran second when v(out)=$&half rise=3
    meas tran fall when v(out)=$&half fall=2
    let f_ghz = $frequency/1e9
    if second > first
      meas tran supply avg i(vdd_block) from=first to=second
      meas tran in_reset find v(out) at=0.9n
      let period = second - first
      let ratio = period*$frequency
      let duty = 100*(fall - first)/period
      let period_ps = period*1e12
      let current_ua = -supply*1e6
      echo "f_ghz=$&f_ghz code=$code expected=$&expected period_ps=$&period_ps ratio=$&ratio duty_pct=$&duty block_ua=$&current_ua out_in_reset_v=$&in_reset"
    else
      echo "f_ghz=$&f_ghz code=$code failed"
    end
    destroy all
  end
end
.endc
.end
