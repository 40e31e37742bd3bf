* dropout: input less output where the output has fallen 1% at 10 mA
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

.param iload=10m

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

.include $ROOT/benches/newton.spice

.control
* regulated output at the corner's input
op
if $sim_status <> 0
  echo "no Newton operating point from the nodesets"
  quit 1
end
let regulated = v(vout)
let start = v(supply)
let target = 0.99 * regulated
let bias_source = vector(2)
let sense = vector(2)
let vout_offset = vector(2)
let bias_source[0] = v(xdut.xbias.source)
let sense[0] = v(xdut.xstart.sense)
let vout_offset[0] = v(vout) - v(vref)
set regulating = $curplot

* Input swept down from there, each point starting from the one before. The sweep ends at
* 1.15 V, below the 1% point of any output, so a missing crossing is a fault and not a range.
dc vsupply $&start 1.15 -2m
if $sim_status <> 0
  echo "the input sweep stopped before 1.15 V"
  quit 1
end
set swept = $curplot
let regulated = {$regulating}.regulated
let start = {$regulating}.start
let target = {$regulating}.target
if abs(v(vout)[0] - regulated) > 1e-4
  echo "the sweep starts away from the operating point"
  quit 1
end

* a failed meas keeps the old value, so start from impossible ones
let crossing_in = -1
let crossing_pin = -1
let crossing_out_pin = -1
let crossing_bias = -1
let crossing_sense = -1
meas dc crossing_in when v(vout)=$&target fall=1
meas dc crossing_pin find v(vdd) when v(vout)=$&target fall=1
meas dc crossing_out_pin find v(vout_pin) when v(vout)=$&target fall=1
meas dc crossing_bias find v(xdut.xbias.source) when v(vout)=$&target fall=1
meas dc crossing_sense find v(xdut.xstart.sense) when v(vout)=$&target fall=1
if crossing_in <= 1.15 or crossing_in >= start
  echo "no 1% crossing of the output in the input sweep"
  quit 1
end

let dropout_mv = 1e3 * (crossing_in - target)
let dropout_pins_mv = 1e3 * (crossing_pin - crossing_out_pin)
if dropout_mv <= 0 or dropout_pins_mv <= 0
  echo "output above the input at the crossing"
  quit 1
end

* the state at the crossing is checked with the regulating one
setplot $regulating
let bias_source[1] = {$swept}.crossing_bias
let sense[1] = {$swept}.crossing_sense
let vout_offset[1] = target - v(vref)
let dropout_mv = {$swept}.dropout_mv
let dropout_pins_mv = {$swept}.dropout_pins_mv
.endc

.include $ROOT/benches/running_state.spice

.control
echo "dropout_mv = $&dropout_mv"
echo "dropout_pins_mv = $&dropout_pins_mv"
.endc
.end
