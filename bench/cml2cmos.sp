cml2cmos testbench
.include corner.spice
.include cells.spice
.options method=trap
.param band=7 side=0.5

.subckt sampling_switch gate middle vss
NS hold gate source vss nmos_lvt l=20n nfin=32
RS source middle 100
CH hold vss 50f
.ends sampling_switch

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdd_converter vdd_converter 0 {vdd}
vmiddle middle 0 {vdd/2}
ven en 0 {vdd}
Xbias en en nbias pbias pload ntail vdd 0 bias
vtune vtune 0 {0.15 + side*(vdd - 0.3)}

* BAND
vb0 b0 0 {vdd*(band - 2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}

* RING
Xswing vtune b0 b1 b2 b3 pload ntail nswing vdd 0 vco_swing
Cwswing nswing 0 {0.15f*wire}
X1 c4n c4p c1p c1n vtune b0 b1 b2 b3 pload nswing vdd 0 vco_cell_half
X2 c1p c1n c2p c2n vtune b0 b1 b2 b3 pload nswing vdd 0 vco_cell
X3 c2p c2n c3p c3n vtune b0 b1 b2 b3 pload nswing vdd 0 vco_cell_half
X4 c3p c3n c4p c4n vtune b0 b1 b2 b3 pload nswing vdd 0 vco_cell
.ic v(c1p)=0.6 v(c1n)=0.4

* CONVERTERS
* Only clk0 runs from its own supply, so its current can be read.
Xclk0 c2p c2n clk0 nbias vdd_converter 0 cml2cmos
Xclk180 c2n c2p clk180 nbias vdd 0 cml2cmos
Xclk90 c4p c4n clk90 nbias vdd 0 cml2cmos
Xclk270 c4n c4p clk270 nbias vdd 0 cml2cmos
Xs0 clk0 middle 0 sampling_switch
Xs180 clk180 middle 0 sampling_switch
Xs90 clk90 middle 0 sampling_switch
Xs270 clk270 middle 0 sampling_switch

* DIVIDER INPUT AND DUMMY
Xdiv c4p c4n half_p half_n nbias vdd 0 div2
Xdummy c2p c2n dummy_p dummy_n nbias vdd 0 div2
Xconv half_p half_n half_clock nbias vdd 0 cml2cmos
Xconv_dummy dummy_p dummy_n dummy_clock nbias vdd 0 cml2cmos

.control
* Band 7 across the window, then the slowest and fastest ends of the range. The 6 ns
* after the first 3 ns hold eight periods down to 1.6 GHz.
foreach setting 1 2 3 4 5
  if $setting = 1
    set band_now = 7
    set side_now = 0
  end
  if $setting = 2
    set band_now = 7
    set side_now = 0.5
  end
  if $setting = 3
    set band_now = 7
    set side_now = 1
  end
  if $setting = 4
    set band_now = 0
    set side_now = 1
  end
  if $setting = 5
    set band_now = 15
    set side_now = 0
  end
  alterparam band=$band_now
  alterparam side=$side_now
  reset
  tran 1p 9n 0 1p
  let half = v(vdd)[0]/2
  let tune_now = v(vtune)[0]
  let low_level = v(vdd)[0]/10
  let high_level = 9*v(vdd)[0]/10
  let ring_first = 0
  let ring_last = 0
  let rise_first = 0
  let rise_last = 0
  meas tran ring_first when v(c2p)=v(c2n) rise=1 td=3n
  meas tran ring_last when v(c2p)=v(c2n) rise=9 td=3n
  meas tran rise_first when v(clk0)=$&half rise=1 td=3n
  meas tran rise_last when v(clk0)=$&half rise=9 td=3n
  let measured = 0
  if ring_last > ring_first
    if rise_last > rise_first
      let measured = 1
    end
  end
  if measured
    meas tran fall_last when v(clk0)=$&half fall=9 td=rise_first
    let period = (rise_last - rise_first)/8
    let settled_high = rise_first + period/4
    let settled_low = fall_last + period/4
    meas tran rise_time trig v(clk0) val=$&low_level rise=1 td=$&settled_low targ v(clk0) val=$&high_level rise=1 td=$&settled_low
    meas tran fall_time trig v(clk0) val=$&high_level fall=1 td=$&settled_high targ v(clk0) val=$&low_level fall=1 td=$&settled_high
    meas tran supply avg i(vdd_converter) from=3n to=9n
    let f_ring = 8/(ring_last - ring_first)/1e9
    let duty = 100*((fall_last - rise_first) - 8*period)/period
    let rise_ps = rise_time*1e12
    let fall_ps = fall_time*1e12
    let current_ua = -supply*1e6
    echo "band=$band_now vtune=$&tune_now f_ghz=$&f_ring duty_pct=$&duty rise_ps=$&rise_ps fall_ps=$&fall_ps converter_ua=$&current_ua"
  else
    echo "band=$band_now vtune=$&tune_now failed"
  end
  destroy all
end
.endc
.end
