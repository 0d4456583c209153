div2 testbench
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
vdd_divider vdd_divider 0 {vdd}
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

* OUTPUT CONVERTERS
Xclk0 c2p c2n clk0 nbias vdd 0 cml2cmos
Xclk180 c2n c2p clk180 nbias vdd 0 cml2cmos
Xclk90 c4p c4n clk90 nbias vdd 0 cml2cmos
Xclk270 c4n c4p clk270 nbias vdd 0 cml2cmos
Xs0 clk0 middle 0 sampling_switch
Xs180 clk180 middle 0 sampling_switch
Xs90 clk90 middle 0 sampling_switch
Xs270 clk270 middle 0 sampling_switch

* DIVIDER AND DUMMY
Xdiv c4p c4n half_p half_n nbias vdd_divider 0 div2
Xdummy c2p c2n dummy_p dummy_n nbias vdd 0 div2
Xconv half_p half_n half_clock nbias vdd 0 cml2cmos
Xconv_dummy dummy_p dummy_n dummy_clock nbias vdd 0 cml2cmos

* TSPC INPUT LOAD
NLP1 load1 half_clock vdd vdd pmos_lvt l=20n nfin=3
NLN1 load1 half_clock 0 0 nmos_lvt l=20n nfin=3
NLP2 load2 dummy_clock vdd vdd pmos_lvt l=20n nfin=3
NLN2 load2 dummy_clock 0 0 nmos_lvt l=20n nfin=3

.control
* The window's ends in bands 0, 7 and 15. The first 4 ns let the ring and the coupling
* settle, and the 6 ns after them hold eight ring periods and four output periods down
* to 1.7 GHz.
foreach band_now 0 7 15
foreach side_now 0 1
  alterparam band=$band_now
  alterparam side=$side_now
  reset
  tran 1p 10n 0 1p
  let half = v(vdd)[0]/2
  let tune_now = v(vtune)[0]
  let ring_first = 0
  let ring_last = 0
  let half_first = 0
  let half_last = 0
  meas tran ring_first when v(c4p)=v(c4n) rise=1 td=4n
  meas tran ring_last when v(c4p)=v(c4n) rise=9 td=4n
  meas tran half_first when v(half_clock)=$&half rise=1 td=4n
  meas tran half_last when v(half_clock)=$&half rise=5 td=4n
  let measured = 0
  if ring_last > ring_first
    if half_last > half_first
      let measured = 1
    end
  end
  if measured
    meas tran high max v(half_p) from=4n to=10n
    meas tran low min v(half_p) from=4n to=10n
    meas tran common avg v(half_p) from=4n to=10n
    meas tran supply avg i(vdd_divider) from=4n to=10n
    let f_in = 8/(ring_last - ring_first)/1e9
    let f_out = 4/(half_last - half_first)/1e9
    let ratio = f_in/f_out
    let swing = high - low
    let current_ua = -supply*1e6
    echo "band=$band_now vtune=$&tune_now f_in_ghz=$&f_in f_out_ghz=$&f_out ratio=$&ratio"
    echo "band=$band_now vtune=$&tune_now swing_v=$&swing high_v=$&high low_v=$&low common_v=$&common div2_ua=$&current_ua"
  else
    echo "band=$band_now vtune=$&tune_now failed"
  end
  destroy all
end
end
.endc
.end
