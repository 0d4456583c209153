detector wide flag into the logic's first flip-flop
.include corner.spice
.include cells.spice
.options method=trap

.subckt fixture_inverter in out vdd vss
NP out in vdd vdd pmos_lvt l=20n nfin=2
NN out in vss vss nmos_lvt l=20n nfin=2
.ends fixture_inverter

* Gate load of one pump side, as in the detector testbench.
.subckt switch_load up upb dn dnb vdd vss
NNU node up mid vss nmos_slvt l=20n nfin=96
NNUB node upb mid vss nmos_slvt l=20n nfin=96
NPD node dnb mid vdd pmos_slvt l=20n nfin=96
NPDB node dn mid vdd pmos_slvt l=20n nfin=96
Rnode node mid 10k
Vmid mid vss {vdd/2}
.ends switch_load

* The kit's DFFHQNx1 as its CDL netlist draws it, behind the clock inverter that the
* synthesis puts on a falling-edge flip-flop.
.subckt falling_flop clk d qn vdd vss
NCKP clk_r clk vdd vdd pmos_rvt l=20n nfin=2
NCKN clk_r clk vss vss nmos_rvt l=20n nfin=2
NM24 qn sh vss vss nmos_rvt l=20n nfin=3
NM23 clkb clkn vss vss nmos_rvt l=20n nfin=2
NM20 clkn clk_r vss vss nmos_rvt l=20n nfin=2
NM17 sh clkn pd5 vss nmos_rvt l=20n nfin=1
NM16 pd5 ss vss vss nmos_rvt l=20n nfin=1
NM14 ss sh vss vss nmos_rvt l=20n nfin=1
NM12 ms clkb sh vss nmos_rvt l=20n nfin=1
NM9 mh clkb pd3 vss nmos_rvt l=20n nfin=1
NM8 pd3 ms vss vss nmos_rvt l=20n nfin=1
NM6 ms mh vss vss nmos_rvt l=20n nfin=1
NM5 pd1 d vss vss nmos_rvt l=20n nfin=3
NM4 mh clkn pd1 vss nmos_rvt l=20n nfin=3
NM25 qn sh vdd vdd pmos_rvt l=20n nfin=3
NM22 clkb clkn vdd vdd pmos_rvt l=20n nfin=2
NM21 clkn clk_r vdd vdd pmos_rvt l=20n nfin=2
NM19 pd4 ss vdd vdd pmos_rvt l=20n nfin=1
NM18 sh clkb pd4 vdd pmos_rvt l=20n nfin=1
NM15 ss sh vdd vdd pmos_rvt l=20n nfin=1
NM13 ms clkn sh vdd pmos_rvt l=20n nfin=1
NM11 pd2 ms vdd vdd pmos_rvt l=20n nfin=1
NM10 mh clkn pd2 vdd pmos_rvt l=20n nfin=1
NM7 ms mh vdd vdd pmos_rvt l=20n nfin=1
NM1 mh clkb pu1 vdd pmos_rvt l=20n nfin=3
NM3 pu1 d vdd vdd pmos_rvt l=20n nfin=3
.ends falling_flop

* One detector with its pump load, the flag's wire and the logic's flip-flop on ref's fall.
.subckt sampled ref_in div_in wide_clear wide qn vdd vss
Xref ref_in ref vdd vss fixture_inverter
Xdiv div_in div vdd vss fixture_inverter
Xpfd ref div up upb dn dnb wide wide_clear vdd vss pfd
Xload up upb dn dnb vdd vss switch_load
Cwire wide vss 1f
Xflop ref wide qn vdd vss falling_flop
.ends sampled

* SUPPLY
vdd vdd 0 {vdd}

* CLOCKS
* The drivers invert, so ref rises at the detectors 2 ns into the run and every 4 ns
* after, and falls 2 ns later. The dividers keep ref's period at fixed offsets.
vref ref_in 0 pulse({vdd} 0 2n 20p 20p 1.98n 4n)
vup0p3 div_up0p3 0 pulse({vdd} 0 2.3n 20p 20p 1.98n 4n)
vup1 div_up1 0 pulse({vdd} 0 3n 20p 20p 1.98n 4n)
vdn0p3 div_dn0p3 0 pulse({vdd} 0 1.7n 20p 20p 1.98n 4n)
vdn1 div_dn1 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
vsteady div_steady 0 pulse({vdd} 0 1.95n 20p 20p 1.98n 4n)

* CLEAR
* The logic raises wide_clear after refclk's fall. The source rises 40 ps after ref's
* source, under the kit flip-flop's clock-to-output and the XOR at ff, so that the deck
* errs toward a race with the flip-flop's hold. Its first pulse, before any ref edge,
* clears the latches' state from the operating point.
vclear wide_clear 0 pulse(0 {vdd} 0.04n 20p 20p 1.98n 4n)

* CASES
Xup0p3 ref_in div_up0p3 wide_clear wide_up0p3 qn_up0p3 vdd 0 sampled
Xup1 ref_in div_up1 wide_clear wide_up1 qn_up1 vdd 0 sampled
Xdn0p3 ref_in div_dn0p3 wide_clear wide_dn0p3 qn_dn0p3 vdd 0 sampled
Xdn1 ref_in div_dn1 wide_clear wide_dn1 qn_dn1 vdd 0 sampled
Xsteady ref_in div_steady wide_clear wide_steady qn_steady vdd 0 sampled

* The detectors' reset loops have no DC state of their own, so each starts idle. At ff
* the operating point failed until the flag latches and the flip-flops were set too.
.options rshunt=1e10
.ic v(xup0p3.xpfd.qu)=0 v(xup0p3.xpfd.qd)=0 v(xup0p3.xpfd.rstb)={vdd}
+ v(xup1.xpfd.qu)=0 v(xup1.xpfd.qd)=0 v(xup1.xpfd.rstb)={vdd}
+ v(xdn0p3.xpfd.qu)=0 v(xdn0p3.xpfd.qd)=0 v(xdn0p3.xpfd.rstb)={vdd}
+ v(xdn1.xpfd.qu)=0 v(xdn1.xpfd.qd)=0 v(xdn1.xpfd.rstb)={vdd}
+ v(xsteady.xpfd.qu)=0 v(xsteady.xpfd.qd)=0 v(xsteady.xpfd.rstb)={vdd}
+ v(xup0p3.xpfd.flag)=0 v(xup0p3.xpfd.flag_b)={vdd} v(xup0p3.xflop.mh)={vdd} v(xup0p3.xflop.ms)=0 v(xup0p3.xflop.sh)=0 v(xup0p3.xflop.ss)={vdd}
+ v(xup1.xpfd.flag)=0 v(xup1.xpfd.flag_b)={vdd} v(xup1.xflop.mh)={vdd} v(xup1.xflop.ms)=0 v(xup1.xflop.sh)=0 v(xup1.xflop.ss)={vdd}
+ v(xdn0p3.xpfd.flag)=0 v(xdn0p3.xpfd.flag_b)={vdd} v(xdn0p3.xflop.mh)={vdd} v(xdn0p3.xflop.ms)=0 v(xdn0p3.xflop.sh)=0 v(xdn0p3.xflop.ss)={vdd}
+ v(xdn1.xpfd.flag)=0 v(xdn1.xpfd.flag_b)={vdd} v(xdn1.xflop.mh)={vdd} v(xdn1.xflop.ms)=0 v(xdn1.xflop.sh)=0 v(xdn1.xflop.ss)={vdd}
+ v(xsteady.xpfd.flag)=0 v(xsteady.xpfd.flag_b)={vdd} v(xsteady.xflop.mh)={vdd} v(xsteady.xflop.ms)=0 v(xsteady.xflop.sh)=0 v(xsteady.xflop.ss)={vdd}

.control
tran 0.5p 17n 0 1p
let half = v(vdd)[0]/2

* READS
* Each flip-flop's output is read 0.5 ns after every falling edge of ref, at 4, 8, 12
* and 16 ns. The flag's fall after each edge, measured from ref's fall at the detector,
* is the margin that the clear leaves the flip-flop's hold.
let reads = 4
let up0p3 = 0
let up1 = 0
let dn0p3 = 0
let dn1 = 0
let steady = 0
let low_ps = 1e6
let k = 0
while k lt reads
  let edge = 3.5e-9 + 4e-9*k
  let read = 4.5e-9 + 4e-9*k
  meas tran q_up0p3 find v(qn_up0p3) at=$&read
  meas tran q_up1 find v(qn_up1) at=$&read
  meas tran q_dn0p3 find v(qn_dn0p3) at=$&read
  meas tran q_dn1 find v(qn_dn1) at=$&read
  meas tran q_steady find v(qn_steady) at=$&read
  let up0p3 = up0p3 + (q_up0p3 lt half)
  let up1 = up1 + (q_up1 lt half)
  let dn0p3 = dn0p3 + (q_dn0p3 lt half)
  let dn1 = dn1 + (q_dn1 lt half)
  let steady = steady + (q_steady lt half)
  meas tran ref_fall when v(xup1.ref)=$&half fall=1 td=$&edge
  foreach case up0p3 up1 dn0p3 dn1
    meas tran flag_fall when v(wide_$case)=$&half fall=1 td=$&edge
    let margin = (flag_fall - ref_fall)*1e12
    if margin lt low_ps
      let low_ps = margin
    end
  end
  let k = k + 1
end
echo "up_0p3ns_set_reads = $&up0p3"
echo "up_1ns_set_reads = $&up1"
echo "dn_0p3ns_set_reads = $&dn0p3"
echo "dn_1ns_set_reads = $&dn1"
echo "steady_50ps_set_reads = $&steady"
echo "reads = $&reads"
echo "flag_low_ps = $&low_ps"
.endc
.end
