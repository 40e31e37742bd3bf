* bias_startup: PTAT bias and its start-up from the input ramp, loaded by the tail mirror
.include $ROOT/benches/load.spice

.param iload=1m

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1

* blocks under test
xbias vdd 0 nbias pbias ptat_bias
xstart vdd 0 nbias pbias gate bias_startup

* load: the error amplifier's tail and the pass stage on the gate
xamp vdd 0 vref vref gate nbias error_amp
xpass vdd gate vout pass_stage

* run temperature, read back for (kT/q) ln 8
btemperature temperature 0 v = temper

.control
save @n.xbias.xm1.nsg13_hv_nmos[ids] v(xbias.source) v(temperature) v(xstart.sense) supply
+ @n.xstart.xmc1.nsg13_hv_pmos[ids] @n.xstart.xmp.nsg13_hv_pmos[ids]
+ @n.xstart.xmh.nsg13_hv_pmos[ids] @n.xstart.xmi.nsg13_hv_nmos[ids]
tran 20n 60u

let i_ptat = @n.xbias.xm1.nsg13_hv_nmos[ids]
let last = length(i_ptat) - 1
let kelvin = v(temperature)[last] + 273.15
let ut_ln_k = 1.380649e-23 * kelvin / 1.602176634e-19 * ln(8)

let current_ua = i_ptat[last] * 1e6
let ir_mv = v(xbias.source)[last] * 1e3
let ut_ln_k_mv = ut_ln_k * 1e3
* start-up supply: charge chain, inverter, gate hold and injector drains
let startup_supply = abs(@n.xstart.xmc1.nsg13_hv_pmos[ids]) + abs(@n.xstart.xmp.nsg13_hv_pmos[ids])
let startup_supply = startup_supply + abs(@n.xstart.xmh.nsg13_hv_pmos[ids]) + @n.xstart.xmi.nsg13_hv_nmos[ids]
let startup_static_ua = startup_supply[last] * 1e6
let inject_ratio = @n.xstart.xmi.nsg13_hv_nmos[ids][last] / i_ptat[last]
let sense_mv = v(xstart.sense)[last] * 1e3

echo "current_ua = $&current_ua"
echo "ir_mv = $&ir_mv"
echo "ut_ln_k_mv = $&ut_ln_k_mv"
echo "startup_static_ua = $&startup_static_ua"
echo "inject_ratio = $&inject_ratio"
echo "sense_mv = $&sense_mv"

set wr_singlescale
set wr_vecnames
wrdata bias_startup.txt i_ptat supply
.endc
.end
