.subckt vco vtune b0 b1 b2 b3 pload ntail nbias ring4p ring4n clk0 clk90 clk180 clk270 vdd vss
* Pseudo two-stage ring: half cells 1 and 3 carry no buffer, full cells 2 and 4
* carry the converters and the divider input.

* SWING CONTROL
* The ring tails copy the replica's tail, whose current a loop sets from the loads' own
* conductance, so the swing is a share of vdd at every corner.
Xswing vtune b0 b1 b2 b3 pload ntail nswing vdd vss vco_swing

* RING
X1 ring4n ring4p ring1p ring1n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell_half
X2 ring1p ring1n ring2p ring2n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell
X3 ring2p ring2n ring3p ring3n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell_half
X4 ring3p ring3n ring4p ring4n vtune b0 b1 b2 b3 pload nswing vdd vss vco_cell

* OUTPUT CONVERTERS
* The inverted phases swap the converter inputs, so cells 2 and 4 see the same two loads.
Xc0 ring2p ring2n clk0 nbias vdd vss cml2cmos
Xc180 ring2n ring2p clk180 nbias vdd vss cml2cmos
Xc90 ring4p ring4n clk90 nbias vdd vss cml2cmos
Xc270 ring4n ring4p clk270 nbias vdd vss cml2cmos

* DIVIDER INPUT DUMMY
* Cell 4 drives the divide-by-two in the divider; cell 2 carries a matching copy.
Xdummy ring2p ring2n dummyp dummyn nbias vdd vss div2

* WIRE LOAD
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
.ends vco
