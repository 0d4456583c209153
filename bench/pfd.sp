detector testbench
.include corner.spice
.include cells.spice
* Every node carries 10 Gohm to ground. With the set-only wide flag the operating point
* at -40 C otherwise failed (tt devices, pump ripple deck); the net charge moved 0.08%.
.options method=trap rshunt=1e10

.subckt fixture_inverter in out vdd vss
NP out in vdd vdd pmos_lvt l=20n nfin=2
NN out in vss vss nmos_lvt l=20n nfin=2
.ends fixture_inverter

* Gate load of one pump side: the two vctrl switches and their dump twins.
.subckt switch_load up upb dn dnb vdd vss
NNU node up mid vss nmos_slvt l=20n nfin=96
NNUB node upb mid vss nmos_slvt l=20n nfin=96
NPD node dnb mid vdd pmos_slvt l=20n nfin=96
NPDB node dn mid vdd pmos_slvt l=20n nfin=96
Rnode node mid 10k
Vmid mid vss {vdd/2}
.ends switch_load

* SUPPLY
vdd vdd 0 {vdd}

* CLOCKS
* The drivers invert, so the rising edges at the detector follow the
* falling edges of the sources.
vref ref_in 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
vdiv0 div_in0 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
vdivl div_inl 0 pulse({vdd} 0 1.05n 20p 20p 1.98n 4n)
vdive div_ine 0 pulse({vdd} 0 0.95n 20p 20p 1.98n 4n)
vdivs div_ins 0 pulse({vdd} 0 1.005n 20p 20p 1.98n 4n)
Xref0 ref_in ref0 vdd 0 fixture_inverter
Xrefl ref_in refl vdd 0 fixture_inverter
Xrefe ref_in refe vdd 0 fixture_inverter
Xrefs ref_in refs vdd 0 fixture_inverter
Xdiv0 div_in0 div0 vdd 0 fixture_inverter
Xdivl div_inl divl vdd 0 fixture_inverter
Xdive div_ine dive vdd 0 fixture_inverter
Xdivs div_ins divs vdd 0 fixture_inverter

* DETECTORS
* Lags of 0, +50 ps, -50 ps and +5 ps on the divider edge.
* The wide flag is not read here and does not touch up or dn, so its clear is held low.
Xpfd0 ref0 div0 up0 upb0 dn0 dnb0 wide0 0 vdd 0 pfd
Xpfdl refl divl upl upbl dnl dnbl widel 0 vdd 0 pfd
Xpfde refe dive upe upbe dne dnbe widee 0 vdd 0 pfd
Xpfds refs divs ups upbs dns dnbs wides 0 vdd 0 pfd
Xload0 up0 upb0 dn0 dnb0 vdd 0 switch_load
Xloadl upl upbl dnl dnbl vdd 0 switch_load
Xloade upe upbe dne dnbe vdd 0 switch_load
Xloads ups upbs dns dnbs vdd 0 switch_load

.control
* Start from rest with uic because the latches leave the DC operating point
* without a unique solution, which fails to converge at the fast corner.
tran 0.5p 10.5n 0 1p uic
meas tran supply find v(vdd) at=1n
let half_now = supply/2
let low_now = 0.1*supply
let high_now = 0.9*supply
set half = "$&half_now"
set low = "$&low_now"
set high = "$&high_now"

meas tran width_up0 trig v(up0) val=$half rise=1 td=8n targ v(up0) val=$half fall=1 td=8n
meas tran width_dn0 trig v(dn0) val=$half rise=1 td=8n targ v(dn0) val=$half fall=1 td=8n
meas tran width_upl trig v(upl) val=$half rise=1 td=8n targ v(upl) val=$half fall=1 td=8n
meas tran width_dnl trig v(dnl) val=$half rise=1 td=8n targ v(dnl) val=$half fall=1 td=8n
meas tran width_upe trig v(upe) val=$half rise=1 td=8n targ v(upe) val=$half fall=1 td=8n
meas tran width_dne trig v(dne) val=$half rise=1 td=8n targ v(dne) val=$half fall=1 td=8n
meas tran width_ups trig v(ups) val=$half rise=1 td=8n targ v(ups) val=$half fall=1 td=8n
meas tran width_dns trig v(dns) val=$half rise=1 td=8n targ v(dns) val=$half fall=1 td=8n
meas tran up_cross when v(up0)=$half rise=1 td=8n
meas tran upb_cross when v(upb0)=$half fall=1 td=8n
meas tran up_low when v(up0)=$low rise=1 td=8n
meas tran up_high when v(up0)=$high rise=1 td=8n

let up_zero = width_up0*1e12
let dn_zero = width_dn0*1e12
let up_late = width_upl*1e12
let dn_late = width_dnl*1e12
let up_early = width_upe*1e12
let dn_early = width_dne*1e12
let net_late = (width_upl - width_dnl)*1e12
let net_early = (width_upe - width_dne)*1e12
let net_small = (width_ups - width_dns)*1e12
let skew = (upb_cross - up_cross)*1e12
let edge = (up_high - up_low)*1e12
let overlap = (width_up0 + width_dn0)/2*1e12
echo "reset_width_ps = $&overlap"
echo "up_width_ps_lag0 = $&up_zero"
echo "dn_width_ps_lag0 = $&dn_zero"
echo "up_width_ps_lag50 = $&up_late"
echo "dn_width_ps_lag50 = $&dn_late"
echo "up_width_ps_advance50 = $&up_early"
echo "dn_width_ps_advance50 = $&dn_early"
echo "net_ps_lag50 = $&net_late"
echo "net_ps_advance50 = $&net_early"
echo "net_ps_lag5 = $&net_small"
echo "up_upb_skew_ps = $&skew"
echo "up_rise_10_90_ps = $&edge"
.endc
.end
