pseudo two-stage ring against rings of four full cells, one band and tuning voltage
.include corner.spice
.include cells.spice
.include settings.spice

* RING OF FOUR FULL CELLS, LOADS ON THE EVEN CELLS
* The design with full cells in places 1 and 3; cells 2 and 4 carry the same loads.
.subckt ring_equal vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 vdd vss
Xswing vtune b0 b1 b2 b3 pload ntail nswing vdd vss vco_swing
X1 ring4n ring4p ring1p ring1n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell
X2 ring1p ring1n ring2p ring2n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell
X3 ring2p ring2n ring3p ring3n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell
X4 ring3p ring3n ring4p ring4n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell
Xc0 ring2p ring2n clk0 nbias vdd vss cml2cmos
Xc180 ring2n ring2p clk180 nbias vdd vss cml2cmos
Xc90 ring4p ring4n clk90 nbias vdd vss cml2cmos
Xc270 ring4n ring4p clk270 nbias vdd vss cml2cmos
Xdummy ring2p ring2n dummyp dummyn nbias vdd vss div2
Cw0 ring1p vss {0.15f*wire}
Cw1 ring1n vss {0.15f*wire}
Cw2 ring2p vss {0.15f*wire}
Cw3 ring2n vss {0.15f*wire}
Cw4 ring3p vss {0.15f*wire}
Cw5 ring3n vss {0.15f*wire}
Cw6 ring4p vss {0.15f*wire}
Cw7 ring4n vss {0.15f*wire}
Cw8 dummyp vss {0.15f*wire}
Cw9 dummyn vss {0.15f*wire}
Cw10 clk0 vss {0.15f*wire}
Cw11 clk90 vss {0.15f*wire}
Cw12 clk180 vss {0.15f*wire}
Cw13 clk270 vss {0.15f*wire}
Cw14 nswing vss {0.15f*wire}
.ends ring_equal

* RING OF FOUR FULL CELLS, EVERY CELL LOADED ALIKE
* Cells 1 and 3 carry dummy converters with their switches and a dummy divide-by-two, as
* cell 2 carries the divider's dummy. Cell 4's divide-by-two is the bench's own.
.subckt ring_dummy vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 half vdd vss
Xswing vtune b0 b1 b2 b3 pload ntail nswing vdd vss vco_swing
X1 ring4n ring4p ring1p ring1n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell
X2 ring1p ring1n ring2p ring2n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell
X3 ring2p ring2n ring3p ring3n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell
X4 ring3p ring3n ring4p ring4n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell
Xc0 ring2p ring2n clk0 nbias vdd vss cml2cmos
Xc180 ring2n ring2p clk180 nbias vdd vss cml2cmos
Xc90 ring4p ring4n clk90 nbias vdd vss cml2cmos
Xc270 ring4n ring4p clk270 nbias vdd vss cml2cmos
Xdummy ring2p ring2n dummyp dummyn nbias vdd vss div2

* DUMMY LOADS ON CELLS 1 AND 3
Xd1p ring1p ring1n spare1p nbias vdd vss cml2cmos
Xd1n ring1n ring1p spare1n nbias vdd vss cml2cmos
Xd3p ring3p ring3n spare3p nbias vdd vss cml2cmos
Xd3n ring3n ring3p spare3n nbias vdd vss cml2cmos
Xs1p spare1p half vss sampling_switch
Xs1n spare1n half vss sampling_switch
Xs3p spare3p half vss sampling_switch
Xs3n spare3n half vss sampling_switch
Xdummy1 ring1p ring1n dummy1p dummy1n nbias vdd vss div2
Xdummy3 ring3p ring3n dummy3p dummy3n nbias vdd vss div2

Cw0 ring1p vss {0.15f*wire}
Cw1 ring1n vss {0.15f*wire}
Cw2 ring2p vss {0.15f*wire}
Cw3 ring2n vss {0.15f*wire}
Cw4 ring3p vss {0.15f*wire}
Cw5 ring3n vss {0.15f*wire}
Cw6 ring4p vss {0.15f*wire}
Cw7 ring4n vss {0.15f*wire}
Cw8 dummyp vss {0.15f*wire}
Cw9 dummyn vss {0.15f*wire}
Cw10 clk0 vss {0.15f*wire}
Cw11 clk90 vss {0.15f*wire}
Cw12 clk180 vss {0.15f*wire}
Cw13 clk270 vss {0.15f*wire}
Cw14 nswing vss {0.15f*wire}
Cw15 spare1p vss {0.15f*wire}
Cw16 spare1n vss {0.15f*wire}
Cw17 spare3p vss {0.15f*wire}
Cw18 spare3n vss {0.15f*wire}
Cw19 dummy1p vss {0.15f*wire}
Cw20 dummy1n vss {0.15f*wire}
Cw21 dummy3p vss {0.15f*wire}
Cw22 dummy3n vss {0.15f*wire}
.ends ring_dummy

* SAMPLING SWITCHES
.subckt sampling_switch gate middle vss
NS hold gate source vss nmos_lvt l=20n nfin=32
RS source middle 100
CH hold vss 50f
.ends sampling_switch

* SUPPLY AND CONTROLS
* The ring takes its supply through Vring, whose current is the figure. The bias, the
* divider's first stage and its converter draw from vdd directly.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vring vdd vdd_ring 0
Rb0 b0 bit0 1k
Rb1 b1 bit1 1k
Rb2 b2 bit2 1k
Rb3 b3 bit3 1k
Vb0 bit0 0 {vdd*(band-2*floor(band/2))}
Vb1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bit2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 bit3 0 {vdd*floor(band/8)}

* TUNING INPUT
Vctrl vdd vctrl {vdd-vt}
R3 vctrl vtune {3k*rscale}
C3 vtune vdd {0.08p*cscale}
Cw0 vtune vdd {0.15f*wire}

* RING
* ring 0 is the design, 1 four equal full cells, 2 four full cells loaded alike.
Xbias en en nbias pbias pload ntail vdd 0 bias
Vhalf half 0 {vdd/2}
.if (ring == 1)
Xvco vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 vdd_ring 0 ring_equal
.elseif (ring == 2)
Xvco vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 half vdd_ring 0 ring_dummy
.else
Xvco vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 vdd_ring 0 vco
.endif

* DIVIDER'S FIRST STAGE
Xhalf ring4p ring4n half_p half_n nbias vdd 0 div2
Xconvert half_p half_n half_clock nbias vdd 0 cml2cmos
Cck half_clock 0 2f
Cw_clock half_clock 0 {0.15f*wire}

* SAMPLING SWITCHES ON THE FOUR PHASES
Xs0 clk0 half 0 sampling_switch
Xs90 clk90 half 0 sampling_switch
Xs180 clk180 half 0 sampling_switch
Xs270 clk270 half 0 sampling_switch

.ic v(xvco.ring1p)={vdd} v(xvco.ring1n)={vdd-0.2}

.options method=trap rshunt=1e10 reltol=3e-3
.tran 1p {tstop} 0 {maxstep}

.control
save v(clk0) v(clk90) v(clk180) v(clk270) i(vring) v(xvco.ring1p) v(xvco.ring2p)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata technique.txt v(clk0) v(clk90) v(clk180) v(clk270) i(vring) v(xvco.ring1p) v(xvco.ring2p)
.endc
.end
