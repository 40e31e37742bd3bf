* ugf_temp: loop unity-gain frequency at 5 mA from -20 to 110 C in six steps
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vsense vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo
vinject vsense vout dc 0 ac 0
iinject 0 vsense dc 0 ac 0

.include $ROOT/benches/newton.spice

.control
let ugf_all = vector(6) * 0
let bias_source = vector(6) * 0
let sense = vector(6) * 0
let vout_offset = vector(6) * 0
let index = 0
foreach temperature -20 6 32 58 84 110
  option temp = $temperature

  * operating point, checked with the others after the loop
  op
  if $sim_status <> 0
    echo "no Newton operating point from the nodesets at $temperature C"
    quit 1
  end
  let const.bias_source[const.index] = v(xdut.xbias.source)
  let const.sense[const.index] = v(xdut.xstart.sense)
  let const.vout_offset[const.index] = v(vout) - v(vref)

  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 1g
  let current_ratio = i(vinject) / (1 - i(vinject))
  set injected = $curplot
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 1g
  let voltage_ratio = -v(vout) / v(vsense)
  let loop = (voltage_ratio * {$injected}.current_ratio - 1) / (voltage_ratio + {$injected}.current_ratio + 2)
  let loop_db = db(loop)

  * A run in dropout keeps vout near vref and the bias running, so the state check passes it,
  * but its loop has no gain and its crossing means nothing.
  let low_gain_db = loop_db[0]
  if low_gain_db lt 40
    echo "loop gain of only $&low_gain_db dB at 1 kHz and $temperature C, so the loop is not regulating"
    quit 1
  end

  * a failed meas keeps the old value, so start from an impossible one
  let ugf_at = -1
  meas ac ugf_at when loop_db=0 fall=1
  echo "ugf at $temperature C: $&ugf_at Hz"
  let const.ugf_all[const.index] = ugf_at
  let const.index = const.index + 1
end
setplot const
.endc

.include $ROOT/benches/running_state.spice

.control
if vecmin(ugf_all) <= 0
  echo "no unity-gain crossing at one of the temperatures"
  quit 1
end
let ratio = vecmax(ugf_all) / vecmin(ugf_all)
echo "ratio = $&ratio"
.endc
.end
