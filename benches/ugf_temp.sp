* ugf_temp: loop unity-gain frequency at 5 mA from -20 to 110 C in six steps
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout vsense vref 0 ldo
vinject vsense vout dc 0 ac 0
iinject 0 vsense dc 0 ac 0

.control
let ugf_all = vector(6) * 0
let index = 0
optran 0 0 0 20n 30u 10u
foreach temperature -20 6 32 58 84 110
  * reset restores the input ramp and the header's .temp, so the temperature follows it
  reset
  option temp = $temperature

  * operating point: transient op, checked against a plain transient from the ramp
  * This repeats operating_point.spice inside the loop, because ngspice's control language has
  * no procedures and that file's control block runs once, at one temperature.
  save vout supply xdut.nbias xdut.gate
  tran 20n 30u
  let last = length(vout) - 1
  let settled_nbias = v(xdut.nbias)[last]
  let settled_gate = v(xdut.gate)[last]
  let settled_vout = vout[last]
  let supply_final = v(supply)[last]
  set ramped = $curplot
  alter @vsupply[pwl] = [ 0 $&supply_final 1 $&supply_final ]
  op
  let drift_mv = 1e3 * (abs(v(xdut.nbias) - {$ramped}.settled_nbias) + abs(v(xdut.gate) - {$ramped}.settled_gate) + abs(vout - {$ramped}.settled_vout))
  echo "op_drift_mv at $temperature C: $&drift_mv"
  if drift_mv > 2
    echo "operating point at $temperature C differs from the settled transient by more than 2 mV"
    quit 1
  end
  save all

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
