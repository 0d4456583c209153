bias settling after enable, with the next stages' loads
.include corner.spice
.include cells.spice
.options method=trap

* SUPPLY
vcore vcore 0 dc {vdd}
vload vload 0 dc {vdd}

* ENABLE DRIVERS
* Enable rises at 5 ns. quiet is low from the start, as the pump enable is
* through the bias wait and the band search, and rises at 200 ns.
ventry entry 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.02n 0)
NPD en entry vcore vcore pmos_lvt l=20n nfin=8 $ logic drive for the wider clamps; at 2 fins ff stopped on en
NND en entry 0 0 nmos_lvt l=20n nfin=8 $ logic drive
vpump pumpb 0 dc {vdd} pwl(0 {vdd} 200n {vdd} 200.02n 0)
NPF quiet pumpb vcore vcore pmos_lvt l=20n nfin=2 $ logic drive
NNF quiet pumpb 0 0 nmos_lvt l=20n nfin=2 $ logic drive

* BLOCK
Xbias en quiet nbias pbias pload ntail vcore 0 bias

* NEXT STAGES
NNL1 vload nbias nmid 0 nmos_lvt l=20n nfin=8 $ divider and converter tails
NNL2 nmid nbias 0 0 nmos_lvt l=20n nfin=8 $ divider and converter tails
NPL1 0 pbias pmid vload pmos_lvt l=20n nfin=8 $ pump reference
NPL2 pmid pbias vload vload pmos_lvt l=20n nfin=8 $ pump reference
NPG ring pload vload vload pmos_lvt l=20n nfin=40 $ ring fixed loads
vring ring 0 {vdd-0.2}

.tran 0.1n 400n 0 0.1n
.control
run
meas tran nbias_final find v(nbias) at=199n
meas tran pload_final find v(pload) at=199n
let nbias_band = nbias_final*0.99
let pload_band = pload_final + 0.002
meas tran nbias_settled when v(nbias)=$&nbias_band rise=1
meas tran pload_settled when v(pload)=$&pload_band fall=last to=199n
let nbias_ns = (nbias_settled - 5n)*1e9
let pload_ns = (pload_settled - 5n)*1e9
echo "nbias_settle_ns = $&nbias_ns"
echo "pload_settle_ns = $&pload_ns"

* STEP WHEN QUIET RISES
meas tran pload_top max v(pload) from=200n to=400n
meas tran pload_bottom min v(pload) from=200n to=400n
meas tran pload_quiet find v(pload) at=399n
let step_up = (pload_top - pload_final)*1e3
let step_down = (pload_final - pload_bottom)*1e3
let quiet_shift = (pload_quiet - pload_final)*1e3
echo "pload_step_up_mv = $&step_up"
echo "pload_step_down_mv = $&step_down"
echo "pload_shift_mv = $&quiet_shift"
.endc
.end
