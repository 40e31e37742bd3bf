* bias_startup: PTAT bias and its start-up from the input ramp, loaded by the tail mirror
.include $ROOT/benches/load.spice

.param iload=1m

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1

* supply pins of the blocks under test, through ammeters
vbiasmeter vdd bias_vdd 0
vstartmeter vdd start_vdd 0

* blocks under test
* pd low and code 3: pd_h at vss, pd_b and the tail groups' switches at vdd
xbias bias_vdd 0 nbias pbias 0 bias_vdd ptat_bias
xstart start_vdd 0 nbias gate 0 start_vdd ok_h bias_startup

* load: the error amplifier's tail and the pass stage on the gate
xamp vdd 0 vref vref gate nbias vdd vdd vdd error_amp
xpass vdd 0 gate vout pass_stage

* run temperature, read back for (kT/q) ln 8
btemperature temperature 0 v = temper

.control
save vbiasmeter#branch vstartmeter#branch v(xbias.source) v(temperature) v(xstart.sense) supply
tran 20n 60u

* The bias cell's supply current is its two mirror branches, M3 into M1 and M4 into M2.
let i_ptat = vbiasmeter#branch / 2
let last = length(i_ptat) - 1
let kelvin = v(temperature)[last] + 273.15
let ut_ln_k = 1.380649e-23 * kelvin / 1.602176634e-19 * ln(8)

let current_ua = i_ptat[last] * 1e6
let ir_mv = v(xbias.source)[last] * 1e3
let ut_ln_k_mv = ut_ln_k * 1e3
let startup_static_ua = vstartmeter#branch[last] * 1e6
let sense_mv = v(xstart.sense)[last] * 1e3

echo "current_ua = $&current_ua"
echo "ir_mv = $&ir_mv"
echo "ut_ln_k_mv = $&ut_ln_k_mv"
echo "startup_static_ua = $&startup_static_ua"
echo "sense_mv = $&sense_mv"

set wr_singlescale
set wr_vecnames
wrdata bias_startup.txt i_ptat supply
.endc
.end
