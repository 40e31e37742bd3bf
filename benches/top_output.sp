* top_output: output less the reference at the Newton operating point, on the flat top cell
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

.include $ROOT/benches/operating_point_top.spice

.control
let error_mv = 1e3 * (v(vout) - v(vref))
let pin_drop_mv = 1e3 * (v(vout_pin) - v(vout))
echo "error_mv = $&error_mv"
echo "pin_drop_mv = $&pin_drop_mv"
.endc
.end
