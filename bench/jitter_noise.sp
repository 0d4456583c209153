full ring cell and the half cell it drives, held at one phase of the ring's cycle
.include corner.spice
.include cells.spice
.include settings.spice

* SUPPLY AND BIAS
* Bias nodes, inputs and outputs are held at the voltages that the kick run read at
* this phase. Each output is held through a noiseless 1 ohm resistor, so the voltage
* across it is the node's short-circuit noise current in A/sqrt(Hz).
Vdd vdd 0 {vdd}
Vtune vdd vtune {vdd-vlock}
Vpload pload 0 {vpload}
Vnswing nswing 0 {vnswing}
Vnbias nbias 0 {vnbias}
Rb0 b0 bit0 1k
Rb1 b1 bit1 1k
Rb2 b2 bit2 1k
Rb3 b3 bit3 1k
Vb0 bit0 0 {vdd*(band-2*floor(band/2))}
Vb1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bit2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 bit3 0 {vdd*floor(band/8)}

* FULL CELL (cell 4 of the ring)
V3p ring3p 0 {v3p}
V3n ring3n 0 {v3n}
X4 ring3p ring3n ring4p ring4n vtune b0 b1 b2 b3 pload nswing vdd 0 vco_cell
V4p hold4p 0 dc {v4p} ac 0
V4n hold4n 0 dc {v4n}
R4p ring4p hold4p 1 noisy=0
R4n ring4n hold4n 1 noisy=0

* HALF CELL (cell 1)
X1 ring4n ring4p ring1p ring1n vtune b0 b1 b2 b3 pload nswing vdd 0 vco_cell_half
V1p hold1p 0 dc {v1p} ac 0
V1n hold1n 0 dc {v1n}
R1p ring1p hold1p 1 noisy=0
R1n ring1n hold1n 1 noisy=0

* LOADS OF THE HELD NODES
* These set the nodes' capacitance, which the ac analysis reads.
X2 ring1p ring1n ring2p ring2n vtune b0 b1 b2 b3 pload nswing vdd 0 vco_cell
Xc90 ring4p ring4n clk90 nbias vdd 0 cml2cmos
Xc270 ring4n ring4p clk270 nbias vdd 0 cml2cmos
Xdiv ring4p ring4n divp divn nbias vdd 0 div2
Vhalf half 0 {vdd/2}
Ns90 d90 clk90 s90 0 nmos_lvt l=20n nfin=32
Rs90 s90 half 100
Cs90 d90 0 50f
Ns270 d270 clk270 s270 0 nmos_lvt l=20n nfin=32
Rs270 s270 half 100
Cs270 d270 0 50f
Cw4p ring4p 0 {0.15f*wire}
Cw4n ring4n 0 {0.15f*wire}
Cw1p ring1p 0 {0.15f*wire}
Cw1n ring1n 0 {0.15f*wire}
Cw2p ring2p 0 {0.15f*wire}
Cw2n ring2n 0 {0.15f*wire}
Cwdp divp 0 {0.15f*wire}
Cwdn divn 0 {0.15f*wire}

* NOISE INPUT
* .noise needs an input source with an ac value. This one drives nothing of the cell.
Vin nin 0 dc 0 ac 1
Rin nin 0 1k noisy=0

.options rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
noise v(ring4p,hold4p) vin dec 10 1k 10g
setplot noise1
wrdata noise_ring4p.txt onoise_spectrum
noise v(ring1p,hold1p) vin dec 10 1k 10g
setplot noise3
wrdata noise_ring1p.txt onoise_spectrum
alter V4p ac=1
alter V1p ac=0
ac lin 1 4.5g 4.5g
let cap_ring4p = -imag(i(V4p))/(2*pi*4.5e9)
print cap_ring4p
alter V4p ac=0
alter V1p ac=1
ac lin 1 4.5g 4.5g
let cap_ring1p = -imag(i(V1p))/(2*pi*4.5e9)
print cap_ring1p
.endc
.end
