pump held with its switches on at the lock voltage, for its current and .noise
.include corner.spice
.include cells.spice
.include settings.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd vdd nbias pbias pload ntail vdd 0 bias

* CONTROLS
* Static levels: each side is on or off for the whole analysis.
Een en 0 vdd 0 1
Eup up 0 vdd 0 {upon}
Eupb upb 0 vdd 0 {1-upon}
Edn dn 0 vdd 0 {dnon}
Ednb dnb 0 vdd 0 {1-dnon}
Eicp0 icp0 0 vdd 0 {icp-2*floor(icp/2)}
Eicp1 icp1 0 vdd 0 {floor(icp/2)-2*floor(icp/4)}
Eicp2 icp2 0 vdd 0 {floor(icp/4)-2*floor(icp/8)}
Eicp3 icp3 0 vdd 0 {floor(icp/8)-2*floor(icp/16)}
Eicp4 icp4 0 vdd 0 {floor(icp/16)-2*floor(icp/32)}
Eicp5 icp5 0 vdd 0 {floor(icp/32)-2*floor(icp/64)}
Eicp6 icp6 0 vdd 0 {floor(icp/64)-2*floor(icp/128)}
Eicp7 icp7 0 vdd 0 {floor(icp/128)}

* BLOCK
* vctrl is held through a noiseless 1 ohm resistor, so the voltage across it is the
* pump's noise current in A/sqrt(Hz).
Xpump up upb dn dnb en en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 vctrl nbias pbias vdd 0 pump
Vhold hold 0 {vlock}
Rsense vctrl hold 1 noisy=0
Cw vctrl 0 {0.15f*wire}

* NOISE INPUT
* .noise needs an input source with an ac value. This one drives nothing of the pump.
Vin nin 0 dc 0 ac 1
Rin nin 0 1k noisy=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let pump_current = i(Vhold)
print pump_current
noise v(vctrl,hold) vin dec 10 1k 10g
setplot noise1
wrdata noise_pump.txt onoise_spectrum
.endc
.end
