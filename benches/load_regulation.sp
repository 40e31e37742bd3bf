* load_regulation: output change from 1 to 10 mA at the corner's input
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

.param iload=10m

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

.include $ROOT/benches/newton.spice

.control
let output = vector(2)
let bias_source = vector(2)
let sense = vector(2)
let vout_offset = vector(2)
let index = 0

* alterparam needs a reset, which also moves the gate's nodeset with the load
foreach load 0.01 0.001
  alterparam iload = $load
  reset
  op
  if $sim_status <> 0
    echo "no Newton operating point from the nodesets at $load A"
    quit 1
  end
  * a parameter that missed the circuit must stop the run, so the load is read back
  if abs(i(vstatic) - $load) > 1e-3 * $load
    echo "the load is not $load A"
    quit 1
  end
  let const.output[const.index] = v(vout)
  let const.bias_source[const.index] = v(xdut.xbias.source)
  let const.sense[const.index] = v(xdut.xstart.sense)
  let const.vout_offset[const.index] = v(vout) - v(vref)
  let const.index = const.index + 1
end
setplot const
.endc

.include $ROOT/benches/running_state.spice

.control
let heavy_v = output[0]
let light_v = output[1]
let load_mv_per_ma = 1e3 * (output[0] - output[1]) / 9
echo "heavy_v = $&heavy_v"
echo "light_v = $&light_v"
echo "load_mv_per_ma = $&load_mv_per_ma"
.endc
.end
