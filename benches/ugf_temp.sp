* ugf_temp: loop unity-gain frequency at 5 mA from -20 to 110 C in six steps
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout vsense vref 0 ldo
vinject vsense vout dc 0 ac 0
iinject 0 vsense dc 0 ac 0

* operating point pinned to the settled transient at each temperature
.param start_nbias=0 start_pbias=0 start_gate=0 start_vout=0
.nodeset v(xdut.nbias)={start_nbias} v(xdut.pbias)={start_pbias}
.nodeset v(xdut.gate)={start_gate} v(vout)={start_vout}

.control
save vout xdut.nbias xdut.pbias xdut.gate vsense
let ugf_all = vector(6) * 0
let index = 0
foreach temperature -20 6 32 58 84 110
  alterparam start_nbias = 0
  alterparam start_pbias = 0
  alterparam start_gate = 0
  alterparam start_vout = 0
  reset
  option temp = $temperature
  tran 20n 30u
  let last = length(vout) - 1
  let settled_nbias = v(xdut.nbias)[last]
  let settled_pbias = v(xdut.pbias)[last]
  let settled_gate = v(xdut.gate)[last]
  let settled_vout = vout[last]
  alterparam start_nbias = $&settled_nbias
  alterparam start_pbias = $&settled_pbias
  alterparam start_gate = $&settled_gate
  alterparam start_vout = $&settled_vout
  set settled = $curplot
  reset
  option temp = $temperature
  op
  let drift_mv = 1e3 * (abs(v(xdut.nbias) - {$settled}.settled_nbias) + abs(v(xdut.gate) - {$settled}.settled_gate) + abs(vout - {$settled}.settled_vout))
  if drift_mv > 2
    echo "operating point at $temperature C differs from the settled transient by more than 2 mV"
    quit 1
  end

  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 1g
  let current_ratio = i(vinject) / (1 - i(vinject))
  set injected = $curplot
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 1g
  let loop = (-v(vout) / v(vsense) * {$injected}.current_ratio - 1) / (-v(vout) / v(vsense) + {$injected}.current_ratio + 2)
  let loop_db = db(loop)
  * a failed meas keeps the old value, so start from an impossible one
  let ugf_at = -1
  meas ac ugf_at when loop_db=0 fall=1
  echo "ugf at $temperature C: $&ugf_at Hz"
  let const.ugf_all[const.index] = ugf_at
  let const.index = const.index + 1
end

setplot const
if vecmin(ugf_all) <= 0
  echo "no unity-gain crossing at one of the temperatures"
  quit 1
end
let ratio = vecmax(ugf_all) / vecmin(ugf_all)
echo "ratio = $&ratio"
.endc
.end
