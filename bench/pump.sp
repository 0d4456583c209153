pump testbench
.include corner.spice
.include cells.spice
.options method=trap
* SPARSE, because with KLU the DC sweeps found no operating point at ss and -40 C

.subckt fixture_inverter in out vdd vss
NP out in vdd vdd pmos_lvt l=20n nfin=4
NN out in vss vss nmos_lvt l=20n nfin=4
.ends fixture_inverter

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
Xbias vdd vdd nbias pbias pload ntail vdd 0 bias

* SWITCH DRIVE
* Each control enters through two inverters, as it does from the detector.
vup up_in 0 dc 0 pulse(0 {vdd} 1n 20p 20p 60p 4n)
vdn dn_in 0 dc 0 pulse(0 {vdd} 1n 20p 20p 60p 4n)
Xup1 up_in upb vdd 0 fixture_inverter
Xup2 upb up vdd 0 fixture_inverter
Xdn1 dn_in dnb vdd 0 fixture_inverter
Xdn2 dnb dn vdd 0 fixture_inverter

* ENABLE
ven en_in 0 dc 0 pwl(0 0 1n 0)
Xen en_in en vdd 0 fixture_inverter

* CODE
vc0 code0 0 dc 0
vc1 code1 0 dc 0
vc2 code2 0 dc 0
vc3 code3 0 dc 0
vc4 code4 0 dc 0
vc5 code5 0 dc 0
vc6 code6 0 dc {vdd}
vc7 code7 0 dc {vdd}
Xc0 code0 icp0 vdd 0 fixture_inverter
Xc1 code1 icp1 vdd 0 fixture_inverter
Xc2 code2 icp2 vdd 0 fixture_inverter
Xc3 code3 icp3 vdd 0 fixture_inverter
Xc4 code4 icp4 vdd 0 fixture_inverter
Xc5 code5 icp5 vdd 0 fixture_inverter
Xc6 code6 icp6 vdd 0 fixture_inverter
Xc7 code7 icp7 vdd 0 fixture_inverter

* BLOCK
Xpump up upb dn dnb en vdd icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 vctrl nbias pbias vdd 0 pump
vctl vctrl 0 dc {vdd/2}

.control
* The code bits are inverted by their drivers, so a source at 0 sets the bit.
op
let supply_now = v(vdd)
let top_now = v(vdd) - 0.15
let step_now = (v(vdd) - 0.3)/40
let middle_now = v(vdd)/2
set supply = "$&supply_now"
set top = "$&top_now"
set step = "$&step_now"
set middle = "$&middle_now"
set levels = ( low middle high )

foreach code 0 32 63 64 127 128 255
  let bits = $code
  let k = 0
  while k < 8
    if floor(bits/2)*2 ne bits
      alter vc$&k dc=0
    else
      alter vc$&k dc=$supply
    end
    let bits = floor(bits/2)
    let k = k + 1
  end

  alter vup dc=$supply
  alter vdn dc=0
  dc vctl 0.15 $top $step
  let current = -i(vctl)*1e6
  let deviation = 100*vecmax(abs(current/current[20] - 1))
  let low = current[0]
  let centre = current[20]
  let high = current[40]
  set up_centre = "$&centre"
  echo "up_low_ua_code$code = $&low"
  echo "up_mid_ua_code$code = $&centre"
  echo "up_high_ua_code$code = $&high"
  echo "up_dev_pct_code$code = $&deviation"

  alter vup dc=0
  alter vdn dc=$supply
  dc vctl 0.15 $top $step
  let current = i(vctl)*1e6
  let deviation = 100*vecmax(abs(current/current[20] - 1))
  let low = current[0]
  let centre = current[20]
  let high = current[40]
  let mismatch = 100*($up_centre/centre - 1)
  echo "dn_low_ua_code$code = $&low"
  echo "dn_mid_ua_code$code = $&centre"
  echo "dn_high_ua_code$code = $&high"
  echo "dn_dev_pct_code$code = $&deviation"
  echo "mismatch_pct_code$code = $&mismatch"
end

* IDLE LEAKAGE
* Leakage and charge are printed as flowing into vctrl. The idle points add the
* ladder's end taps, the ends of the lock range. Each point is reached by ten
* steps from vdd/2, because the idle operating point at 0.15 V did not converge
* from scratch with ff devices at -40 C and 1.2 times the passives.
alter vup dc=0
alter vdn dc=0
let tap_now = $supply - 0.2
set tap = "$&tap_now"
set idle_levels = ( low lock_low middle lock_high high )
set index = 0
foreach value 0.15 0.2 $middle $tap $top
  let next = $index + 1
  set index = "$&next"
  set level = $idle_levels[$index]
  let stride_now = ($value - $middle)/10
  set end = $value
  set single = 0
  if abs(stride_now) lt 1e-6
    set single = 1
    let stride_now = 1e-3
    let end_now = $middle + 1e-3
    set end = "$&end_now"
  end
  set stride = "$&stride_now"
  dc vctl $middle $end $stride
  let last = length(v(vctrl)) - 1
  if $single eq 1
    let last = 0
  end
  if abs(v(vctrl)[last] - $value) gt 1e-4
    echo "error: the idle sweep ended away from $value"
  end
  let leak = i(vctl)[last]*1e9
  let dump_offset = (v(xpump.dump)[last] - v(vctrl)[last])*1e3
  echo "idle_na_$level = $&leak"
  echo "idle_dump_offset_mv_$level = $&dump_offset"
end
alter vctl dc=$middle

* ZERO PHASE ERROR
alter vc0 dc=$supply
alter vc1 dc=$supply
alter vc2 dc=$supply
alter vc3 dc=$supply
alter vc4 dc=$supply
alter vc5 dc=0
alter vc6 dc=$supply
alter vc7 dc=$supply
alter vup dc=0
alter vdn dc=0
tran 0.5p 21n 0 1p
meas tran net_charge integ i(vctl) from=17n to=21n
meas tran up_width trig v(up) val=$middle rise=1 td=16n targ v(up) val=$middle fall=1 td=16n
let net_fc = net_charge*1e15
let width_ps = up_width*1e12
echo "pulse_width_ps = $&width_ps"
echo "net_charge_fc = $&net_fc"

* DISABLED
* The disabled operating point does not converge at ss and -40 C, where the dump
* buffer's input pair floats, so every disabled figure comes from a run that
* starts enabled and is disabled within 0.3 ns. The held levels are read over the
* last 5 ns of 20. Up pulses come at 1, 5 and 9 ns and down pulses 2 ns after
* each. The last of each is read over 2 ns, less the leakage over the same time.
alter @ven[pwl] = [ 0 0 0.2n 0 0.3n $supply ]
set index = 0
foreach value 0.15 $middle $top
  let next = $index + 1
  set index = "$&next"
  set level = $levels[$index]
  alter vctl dc=$value

  set held = ( idle up_held dn_held )
  set up_levels = ( 0 $supply 0 )
  set dn_levels = ( 0 0 $supply )
  foreach case 1 2 3
    alter @vup[pulse] = [ $up_levels[$case] $up_levels[$case] 1n 20p 20p 60p 4n ]
    alter @vdn[pulse] = [ $dn_levels[$case] $dn_levels[$case] 1n 20p 20p 60p 4n ]
    tran 20p 20n 0 20p
    unlet leak_held
    meas tran leak_held avg i(vctl) from=15n to=20n
    let leak = leak_held*1e9
    if $case eq 1
      set off_leak = "$&leak"
      echo "off_na_$level = $&leak"
    else
      echo "off_$held[$case]_na_$level = $&leak"
    end
  end

  alter @vup[pulse] = [ 0 $supply 1n 20p 20p 60p 4n ]
  alter @vdn[pulse] = [ 0 $supply 3n 20p 20p 60p 4n ]
  tran 0.5p 13n 0 1p
  unlet up_charge dn_charge
  meas tran up_charge integ i(vctl) from=8.8n to=10.8n
  meas tran dn_charge integ i(vctl) from=10.8n to=12.8n
  let up_fc = up_charge*1e15 - $off_leak*2e-3
  let dn_fc = dn_charge*1e15 - $off_leak*2e-3
  echo "off_up_pulse_fc_$level = $&up_fc"
  echo "off_dn_pulse_fc_$level = $&dn_fc"
  alter @vdn[pulse] = [ 0 $supply 1n 20p 20p 60p 4n ]
end
.endc
.end
