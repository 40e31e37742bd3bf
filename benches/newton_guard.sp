* newton_guard: Newton operating point against the state settled after the input ramp
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

.param iload=1m

* the op takes the dc value, the transient the ramp
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

.include $ROOT/benches/operating_point.spice

.control
let newton_nbias = v(xdut.nbias)
let newton_gate = v(xdut.gate)
let newton_vout = v(vout)
set newton = $curplot

* The ramp starts with every node at 0 V (uic). At zero supply vout has no DC path, and an op
* by Newton alone, as set for the other benches, left it floating at fast_hot and -20 C.
save vout xdut.nbias xdut.gate
tran 100n 30u uic
let last = length(vout) - 1
let nbias_mv = 1e3 * abs(v(xdut.nbias)[last] - {$newton}.newton_nbias)
let gate_mv = 1e3 * abs(v(xdut.gate)[last] - {$newton}.newton_gate)
let vout_mv = 1e3 * abs(vout[last] - {$newton}.newton_vout)
echo "nbias_mv = $&nbias_mv"
echo "gate_mv = $&gate_mv"
echo "vout_mv = $&vout_mv"
.endc
.end
