* power_down: input ramp with pd high, then 50 us held off with the load pulling the output to 0 V
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice
.param pd=1 iload=1m

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

.control
save vout vsupply#branch vdvdd#branch xdut.xbias.source
tran 50n 60u

* vdd and dvdd pin currents together, over the last 5 us of the 50 us held off
let pins = -(vsupply#branch + vdvdd#branch)
meas tran off_avg avg pins from=55u to=60u
meas tran peak max vout
meas tran string_avg avg v(xdut.xbias.source) from=55u to=60u
let off_ua = 1e6 * off_avg
let peak_v = peak
let string_uv = 1e6 * string_avg
echo "off_ua = $&off_ua"
echo "peak_v = $&peak_v"
echo "string_uv = $&string_uv"

* The current row has only an upper limit, so a sign slip must not read as a pass.
if off_ua le 0
  echo "no current into the supply pins while powered down"
  quit 1
end
.endc
.end
