bias testbench
.include corner.spice
.include cells.spice
.options method=trap

* SUPPLIES
* The bias has its own supply so that its current is read alone. Both ramp
* from zero, which is the state the start-up must leave.
vcore vcore 0 dc {vdd} pwl(0 0 100n {vdd})
vload vload 0 dc {vdd} pwl(0 0 100n {vdd})

* ENABLE DRIVER
ventry entry 0 dc 0 pwl(0 0 300n 0 302n {vdd} 500n {vdd} 502n 0)
NPD en entry vcore vcore pmos_lvt l=20n nfin=8
NND en entry 0 0 nmos_lvt l=20n nfin=8

* FILTER BYPASS DRIVER
* quiet is low through the start, as the pump enable is through the bias wait,
* and rises at 250 ns, before the disable.
vpump pumpb 0 dc {vdd} pwl(0 {vdd} 250n {vdd} 250.02n 0)
NPF quiet pumpb vcore vcore pmos_lvt l=20n nfin=2
NNF quiet pumpb 0 0 nmos_lvt l=20n nfin=2

* BLOCK
Xbias en quiet nbias pbias pload ntail vcore 0 bias

* NEXT STAGES
NNL1 vload nbias nmid 0 nmos_lvt l=20n nfin=8
NNL2 nmid nbias 0 0 nmos_lvt l=20n nfin=8
NPL1 0 pbias pmid vload pmos_lvt l=20n nfin=8
NPL2 pmid pbias vload vload pmos_lvt l=20n nfin=8
NPG ring pload vload vload pmos_lvt l=20n nfin=40
vring ring 0 {vdd-0.2}

.control
op
echo "nbias_v = $&v(nbias)"
let pbias_drop = v(vcore)-v(pbias)
let pload_drop = v(vcore)-v(pload)
let supply = -i(vcore)*1e6
let nbias_per_fin = @n.xbias.nnd1[ids]/4*1e6
let pbias_per_fin = -@n.xbias.npd1[ids]/4*1e6
echo "pbias_drop_v = $&pbias_drop"
echo "pload_drop_v = $&pload_drop"
echo "supply_ua = $&supply"
echo "nbias_ua_per_fin = $&nbias_per_fin"
echo "pbias_ua_per_fin = $&pbias_per_fin"

tran 0.1n 900n 0 0.01n
meas tran on_nbias find v(nbias) at=290n
let settled_now = 0.9*on_nbias
set settled = "$&settled_now"
meas tran start when v(nbias)=$settled rise=1
let start_ns = start*1e9
echo "start_ns = $&start_ns"
meas tran on_pload find v(pload) at=249n
let pload_band_now = on_pload+0.002
set pload_band = "$&pload_band_now"
meas tran pload_start when v(pload)=$pload_band fall=last to=249n
let pload_start_ns = pload_start*1e9
echo "pload_start_ns = $&pload_start_ns"
meas tran pload_top max v(pload) from=250n to=299n
meas tran pload_bottom min v(pload) from=250n to=299n
let step_up = (pload_top-on_pload)*1e3
let step_down = (on_pload-pload_bottom)*1e3
echo "pload_step_up_mv = $&step_up"
echo "pload_step_down_mv = $&step_down"
meas tran on_supply find i(vcore) at=290n
meas tran on_vdd find v(vcore) at=290n
meas tran off_nbias find v(nbias) at=480n
meas tran off_pbias find v(pbias) at=480n
meas tran off_pload find v(pload) at=480n
meas tran off_supply find i(vcore) at=480n
meas tran again_nbias find v(nbias) at=890n
echo "on_nbias_v = $&on_nbias"
echo "off_nbias_v = $&off_nbias"
let off_pbias_drop = on_vdd-off_pbias
let off_pload_drop = on_vdd-off_pload
let off_current = -off_supply*1e6
echo "off_pbias_drop_v = $&off_pbias_drop"
echo "off_pload_drop_v = $&off_pload_drop"
echo "off_supply_ua = $&off_current"
echo "restart_nbias_v = $&again_nbias"
.endc
.end
