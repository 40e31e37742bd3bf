* line_regulation: output change from 1.62 to 1.98 V input, at 10 mA and 1 mA
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

.param iload=10m

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

.include $ROOT/benches/newton.spice

.control
let output = vector(4)
let bias_source = vector(4)
let sense = vector(4)
let vout_offset = vector(4)
let index = 0

* alterparam needs a reset, which also moves the nodesets with the input and the load
foreach load 0.01 0.001
  foreach input 1.98 1.62
    alterparam iload = $load
    alterparam vdd = $input
    reset
    op
    if $sim_status <> 0
      echo "no Newton operating point from the nodesets at $input V and $load A"
      quit 1
    end
    * a parameter that missed the circuit must stop the run, so the load and input are read back
    if abs(i(vstatic) - $load) > 1e-3 * $load
      echo "the load is not $load A"
      quit 1
    end
    if abs(v(supply) - $input) > 1e-6
      echo "the input is not $input V"
      quit 1
    end
    let const.output[const.index] = v(vout)
    let const.bias_source[const.index] = v(xdut.xbias.source)
    let const.sense[const.index] = v(xdut.xstart.sense)
    let const.vout_offset[const.index] = v(vout) - v(vref)
    let const.index = const.index + 1
  end
end
setplot const
.endc

.include $ROOT/benches/running_state.spice

.control
let line_10ma_mv_per_v = 1e3 * (output[0] - output[1]) / 0.36
let line_1ma_mv_per_v = 1e3 * (output[2] - output[3]) / 0.36
let line_mv_per_v = line_10ma_mv_per_v
if abs(line_1ma_mv_per_v) > abs(line_10ma_mv_per_v)
  let line_mv_per_v = line_1ma_mv_per_v
end
echo "line_10ma_mv_per_v = $&line_10ma_mv_per_v"
echo "line_1ma_mv_per_v = $&line_1ma_mv_per_v"
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.end
