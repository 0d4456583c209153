preset testbench
.include corner.spice
.include cells.spice
.include settings.spice
* With trap the step control failed at ff on the select edges at 300 ns; gear runs through.
* The select inverters' outputs hold about 0.1 fC, so the fine charge tolerance is needed for
* the step control to see their edges at all (ff at wire = 1 stopped there without it).
.options method=gear chgtol=1e-17

.subckt fixture_inverter in out vdd vss
NP out in vdd vdd pmos_lvt l=20n nfin=2
NN out in vss vss nmos_lvt l=20n nfin=2
.ends fixture_inverter

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
* The drivers invert. Sequence: low tap, high tap at 100 ns, centre tap
* at 300 ns, released at 400 ns.
vpre pre_in 0 dc 0 pwl(0 0 400n 0 401n {vdd})
vsel0 sel0_in 0 dc {vdd} pwl(0 {vdd} 300n {vdd} 301n 0)
vsel1 sel1_in 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 101n 0 300n 0 301n {vdd})
Xpre pre_in pre vdd 0 fixture_inverter
Xsel0 sel0_in sel0 vdd 0 fixture_inverter
Xsel1 sel1_in sel1 vdd 0 fixture_inverter

* BLOCK AND FILTER
Xpreset pre sel0 sel1 vctrl zero vdd 0 preset
Xfilter vctrl zero vtune vdd filter

* PUMP, PARKED (parked = 1, make preset-parked)
* As during the band search: the bias and the pump's references are up, the steering is
* parked (en low) and the pump's own enable keeps pload's filter bypass shorted. Up and dn
* are both held on, and the code is 255, so every slice and both switches' leakage load
* vctrl while the preset holds it and after it lets go. They draw from a supply of their
* own, so vdd's current stays the preset's. The model's preset run (parked = 0) leaves them
* out, because they move its figures by microvolts and cost it about four times its CPU
* (194 against 50 CPU-seconds at ss, make preset-parked on commit 68fab6f).
.if (parked == 1)
vddp vddp 0 {vdd}
Xbias vddp 0 nbias pbias pload ntail vddp 0 bias
Xpump vddp 0 vddp 0 0 vddp vddp vddp vddp vddp vddp vddp vddp vddp vctrl nbias pbias vddp 0 pump
.endif

* LEAKAGE PROBE
* Rhold is open through the transient. The operating points after it close it, so
* vhold holds vctrl while the preset is off.
Rhold vctrl hold 1e15
vhold hold 0 dc 0

.control
op
let supply_now = v(vdd)
set supply = "$&supply_now"
let low_now = v(xpreset.tap_low)
let centre_now = v(xpreset.tap_centre)
let high_now = v(xpreset.tap_high)
let ladder_now = -i(vdd)*1e6
set tap_low = "$&low_now"
set tap_centre = "$&centre_now"
set tap_high = "$&high_now"
echo "tap_low_v = $&low_now"
echo "tap_centre_v = $&centre_now"
echo "tap_high_v = $&high_now"
echo "preset_supply_ua = $&ladder_now"

tran 10p 700n 0 10p
meas tran held_low find v(vctrl) at=99n
meas tran held_high find v(vctrl) at=299n
meas tran held_centre find v(vctrl) at=399n
meas tran zero_low find v(zero) at=99n
meas tran zero_high find v(zero) at=299n
meas tran zero_centre find v(zero) at=399n

* SETTLING
* The far tap change at 100 ns, low to high, is read on vctrl and the zero node
* as the last time each is more than 1 mV from the high tap.
let vctrl_error = abs(v(vctrl) - $tap_high)
let zero_error = abs(v(zero) - $tap_high)
meas tran vctrl_last when vctrl_error=1m cross=last from=100n to=299n
meas tran zero_last when zero_error=1m cross=last from=100n to=299n
let settle_vctrl = (vctrl_last - 101n)*1e9
let settle_zero = (zero_last - 101n)*1e9
let settle_ns = settle_vctrl
if settle_zero gt settle_vctrl
  let settle_ns = settle_zero
end
echo "settle_vctrl_ns = $&settle_vctrl"
echo "settle_zero_ns = $&settle_zero"
echo "settle_ns = $&settle_ns"

meas tran drift_start find v(vctrl) at=450n
meas tran drift_end find v(vctrl) at=690n
meas tran zero_start find v(zero) at=450n
meas tran zero_end find v(zero) at=690n
meas tran off_supply find i(vdd) at=690n
let error_low = (held_low - $tap_low)*1e3
let error_high = (held_high - $tap_high)*1e3
let error_centre = (held_centre - $tap_centre)*1e3
let error_zero_low = (zero_low - $tap_low)*1e3
let error_zero_high = (zero_high - $tap_high)*1e3
let error_zero_centre = (zero_centre - $tap_centre)*1e3
let load = @c.xfilter.c1[capacitance] + @c.xfilter.c2[capacitance] + @c.xfilter.c3[capacitance]
let leakage_na = (drift_end - drift_start)/240n*load*1e9
let off_ua = -off_supply*1e6
echo "held_low_error_mv = $&error_low"
echo "held_high_error_mv = $&error_high"
echo "held_centre_error_mv = $&error_centre"
echo "zero_low_error_mv = $&error_zero_low"
echo "zero_high_error_mv = $&error_zero_high"
echo "zero_centre_error_mv = $&error_zero_centre"
echo "off_leakage_na = $&leakage_na"
echo "off_supply_ua = $&off_ua"

* OFF LEAKAGE OVER THE LOCK RANGE
* Printed as flowing into vctrl, at the end taps and vdd/2.
alter vpre dc=$supply
alter rhold = 1
let middle_now = $supply/2
let top_now = $supply - 0.2
set middle = "$&middle_now"
set top = "$&top_now"
set points = ( low centre high )
set index = 0
set worst = 0
foreach value 0.2 $middle $top
  let next = $index + 1
  set index = "$&next"
  set point = $points[$index]
  alter vhold dc=$value
  op
  let leak = i(vhold)*1e9
  echo "off_leak_na_$point = $&leak"
  if abs(leak) gt abs($worst)
    set worst = "$&leak"
  end
end
echo "off_leak_worst_na = $worst"
.endc
.end
