bias and swing control at the lock point, for the noise on pload and nswing
.include corner.spice
.include cells.spice
.include settings.spice

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vtune vdd vtune {vdd-vlock}
Rb0 b0 bit0 1k
Rb1 b1 bit1 1k
Rb2 b2 bit2 1k
Rb3 b3 bit3 1k
Vb0 bit0 0 {vdd*(band-2*floor(band/2))}
Vb1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bit2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 bit3 0 {vdd*floor(band/8)}

* BIAS AND SWING CONTROL
Xbias en en nbias pbias pload ntail vdd 0 bias
Xswing vtune b0 b1 b2 b3 pload ntail nswing vdd 0 vco_swing

* With hold=1 a 1 F capacitor shorts pload's noise, so nswing carries the swing
* control's own noise alone. The ring's response to pload already holds the swing
* control's answer to it, which would otherwise be counted twice.
Chold pload vdd {hold+1e-18}

* NOISE INPUT
* .noise needs an input source with an ac value. This one drives nothing.
Vin nin 0 dc 0 ac 1
Rin nin 0 1k noisy=0

.options rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
noise v(pload) vin dec 10 1k 10g
setplot noise1
wrdata noise_pload.txt onoise_spectrum
noise v(nswing) vin dec 10 1k 10g
setplot noise3
wrdata noise_nswing.txt onoise_spectrum
.endc
.end
