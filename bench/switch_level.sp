sampling switches' turn-off level, gate swept with each source at vdd/2
.include corner.spice
.include settings.spice

* SWITCHES
* switches.spice holds each switch with its source at vdd/2 and its drain 1 mV above,
* so its current reads the channel's conductance.
Vgate gate 0 0
.include switches.spice

* The sweep runs past vdd because the conductance's steepest point lies near it.
.dc Vgate 0 {vdd+0.3} 1m

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata switches.txt alli
.endc
.end
