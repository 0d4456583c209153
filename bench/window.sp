window testbench
.include corner.spice
.include cells.spice
.options method=trap

* At -40 C the middle node of each comparator's idle hysteresis leg, and most nodes of
* the disabled block, are held by leakage alone, and the operating point at ff ran to
* NaN. Every node therefore carries 10 Gohm to ground, as in the whole PLL deck.
.options rshunt=1e10
.param high=1 direction=1 span=15m rise=750n
.param tap={high > 0.5 ? 5*vdd/7 : 2*vdd/7}
.param start={tap-direction*span}

* START
* Each output is held at the level its start asks for while the operating point is
* found, and released at the first step, as the whole PLL deck holds the detector's
* flip-flops. Left free, the operating point at ff 15 mV below the low tap ran to NaN.
.ic v(vlow)={start < 2*vdd/7 ? vdd : 0} v(vhigh)={start > 5*vdd/7 ? vdd : 0}

* SUPPLIES
vdd vdd 0 {vdd}
vdd_on vdd_on 0 {vdd}
vdd_off vdd_off 0 {vdd}
ven en 0 {vdd}

* CONTROL VOLTAGE
* From span below the tap to span above it (direction 1) or back, after 50 ns at rest.
vctrl vctrl 0 pwl(0 {start} 50n {start} {50n+rise} {tap+direction*span})

* BLOCKS
Xon vctrl vlow vhigh en vdd_on 0 window
Xoff vctrl vlow_off vhigh_off 0 vdd_off 0 window

* FLIP-FLOP INPUT LOADS
NLP1 load1 vlow vdd vdd pmos_lvt l=20n nfin=2
NLN1 load1 vlow 0 0 nmos_lvt l=20n nfin=2
NLP2 load2 vhigh vdd vdd pmos_lvt l=20n nfin=2
NLN2 load2 vhigh 0 0 nmos_lvt l=20n nfin=2

.control
let off_peak = 0
foreach high 1 0
  alterparam high=$high
  if $high > 0
    set side = high
  else
    set side = low
  end

* THRESHOLDS
* 30 mV at 40 uV/ns, so a 20 ns response moves a threshold under 1 mV.
  foreach direction 1 -1
    alterparam direction=$direction
    alterparam span=15m
    alterparam rise=750n
    reset
    tran 0.1n 800n 0 0.01n
    let half = vecmax(v(vdd))/2
    if $high > 0
      let tap_v = 5*vecmax(v(vdd))/7
      meas tran crossing when v(vhigh)=$&half cross=1 from=50n
    else
      let tap_v = 2*vecmax(v(vdd))/7
      meas tran crossing when v(vlow)=$&half cross=1 from=50n
    end
    meas tran level find v(vctrl) at=crossing
    let error_mv = (level - tap_v)*1e3
    if $high*$direction > 0 or ($high = 0 and $direction < 0)
      set label = enter
    else
      set label = leave
    end
    echo "{$side}_tap_v = $&tap_v"
    echo "{$side}_{$label}_mv = $&error_mv"
    meas tran off_high max v(vhigh_off) from=30n
    meas tran off_low max v(vlow_off) from=30n
    let off_peak = vecmax(off_peak, vecmax(off_high, off_low))
    if $high > 0 and $direction > 0
      meas tran supply avg i(vdd_on) from=30n to=50n
      meas tran supply_off avg i(vdd_off) from=30n to=50n
      meas tran quiet_high max v(vhigh) from=30n to=50n
      meas tran quiet_low max v(vlow) from=30n to=50n
      let supply_ua = -supply*1e6
      let off_ua = -supply_off*1e6
      let quiet = vecmax(quiet_high, quiet_low)
      echo "supply_ua = $&supply_ua"
      echo "off_supply_ua = $&off_ua"
      echo "inside_output_v = $&quiet"
    end
    destroy all
  end

* RESPONSE
* A step from 50 mV on one side of the tap to 50 mV on the other, in 1 ns, timed
* from its middle. At ff and -40 C a 10 ps step through the low comparator's snap sent
* an iterate to NaN, so these runs take 5 ps steps and end 10 ns after the step.
  foreach direction 1 -1
    alterparam direction=$direction
    alterparam span=50m
    alterparam rise=1n
    reset
    tran 0.1n 60n 0 5p
    let half = vecmax(v(vdd))/2
    if $high > 0
      meas tran crossing when v(vhigh)=$&half cross=1 from=50n
    else
      meas tran crossing when v(vlow)=$&half cross=1 from=50n
    end
    let delay_ns = (crossing - 50.5e-9)*1e9
    if $high*$direction > 0 or ($high = 0 and $direction < 0)
      set label = enter
    else
      set label = leave
    end
    echo "{$side}_{$label}_ns = $&delay_ns"
    destroy all
  end
end
echo "off_output_v = $&off_peak"
.endc
.end
