ring with its bias and every load of the vco deck, DC operating point, filter bypass open
.include corner.spice
.include cells.spice
.include settings.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtune vdd vtune {vdd-vt}
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*floor(band/8)}
Vrstb rstb 0 0
Vnsel nsel 0 0

* OSCILLATOR WITH ITS LOADS
* Vring carries what the ring draws from the filtered pload, so the bias's own share
* is the rest of the current through the filter resistor.
Xbias en en nbias pbias pload_bias ntail vdd 0 bias
Vring pload_bias pload 0
Xvco vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 vdd 0 vco
Xdivider ring4p ring4n nsel nsel rstb div pre1 pre2 count0 count1 half_clock nbias vdd 0 divider

* SAMPLING SWITCHES
Vhalf half 0 {vdd/2}
Ns0 d0 clk0 s0 0 nmos_lvt l=20n nfin=32
Rs0 s0 half 100
Cs0 d0 0 50f
Ns90 d90 clk90 s90 0 nmos_lvt l=20n nfin=32
Rs90 s90 half 100
Cs90 d90 0 50f
Ns180 d180 clk180 s180 0 nmos_lvt l=20n nfin=32
Rs180 s180 half 100
Cs180 d180 0 50f
Ns270 d270 clk270 s270 0 nmos_lvt l=20n nfin=32
Rs270 s270 half 100
Cs270 d270 0 50f

* The divide-by-ten's stacked nodes float at DC at -40 C, so every node carries
* rshunt to ground. Its current on pload is taken out in the measurement.
.options rshunt={rshunt}

.control
option numdgt=12
op
let drop_mv = (v(pload_bias) - v(xbias.pdiode))*1e3
let ring_na = -i(vring)*1e9
print v(xbias.pdiode) v(pload_bias) drop_mv ring_na
echo "pdiode_v = $&v(xbias.pdiode)"
echo "pload_v = $&v(pload_bias)"
echo "ring_na = $&ring_na"
.endc
.end
