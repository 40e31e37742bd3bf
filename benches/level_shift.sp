* level_shift: edges and static current of the level shifter, then dvdd lost with vdd up
.param edge=1n

* supplies through ammeters: dvdd first, vdd's ramp from 2 to 12 us, dvdd lost at 38 us
vsupply supply 0 pwl(0 0 2u 0 12u {vdd})
vvddmeter supply vdd 0
vlogic logic 0 pwl(0 0 1u {dvdd} 38u {dvdd} 39u 0)
vdvddmeter logic dvdd 0

* pd and shed0..2 from one dvdd-level source through 1 kOhm each: up at 20 us, down at 30 us,
* up again at 34 us, then down with dvdd, as the logic's outputs fall when it loses its supply
vinput drive 0 pwl(0 0 20u 0 {20u + edge} {dvdd} 30u {dvdd} {30u + edge} 0
+ 34u 0 {34u + edge} {dvdd} 38u {dvdd} 39u 0)
rpd drive pd 1k
rshed0 drive shed0 1k
rshed1 drive shed1 1k
rshed2 drive shed2 1k

* ok_h as bias_startup makes it, at vdd level: low through the ramp, high while the inputs are
vok ok_h 0 pwl(0 0 20u 0 {20u + edge} {vdd} 30u {vdd} {30u + edge} 0 34u 0 {34u + edge} {vdd})

xshift vdd 0 dvdd pd shed0 shed1 shed2 ok_h pd_h pd_b shed0_h shed0_b shed1_h shed1_b
+ shed2_h shed2_b bias_ok level_shift

* loads as in the regulator
* pd_b: bias_startup's 216 fF ramp capacitor on its top plate (12 x 12 um cap_cmim), its
* 10/0.45 um pass-gate pull-up and 1 um ok_h gate, and ptat_bias's 1 um pbias pull-up
cpd_b pd_b 0 300f
* pd_h: the charge-chain cut and the sense pull-down in bias_startup, the nbias pull-down in ptat_bias
cpd_h pd_h 0 50f
* shedN_b: one 10/0.45 um tail switch of error_amp each; shedN_h drives nothing yet and gets the same
cshed0_b shed0_b 0 50f
cshed1_b shed1_b 0 50f
cshed2_b shed2_b 0 50f
cshed0_h shed0_h 0 50f
cshed1_h shed1_h 0 50f
cshed2_h shed2_h 0 50f
* bias_ok: a standard-cell input of the logic and its wire
cbias_ok bias_ok 0 20f

.control
save vvddmeter#branch vdvddmeter#branch v(vdd) v(dvdd) v(pd) v(bias_ok)
+ v(pd_h) v(pd_b) v(shed0_h) v(shed0_b) v(shed1_h) v(shed1_b) v(shed2_h) v(shed2_b)
tran 0.5n 50u

let top = v(vdd)[length(v(vdd)) - 1]
let low = 0.1 * top
let high = 0.9 * top
let middle = 0.5 * top
meas tran logic_level find v(dvdd) at=30u
let logic_middle = 0.5 * logic_level

* Static current, a fifth of the whole cell's for each channel, in three windows that end
* in a checked state. Each pin counts at its magnitude, so leakage that a pin sinks adds too.
meas tran vdd_low avg i(vvddmeter) from=16u to=20u
meas tran dvdd_low avg i(vdvddmeter) from=16u to=20u
meas tran vdd_high avg i(vvddmeter) from=26u to=30u
meas tran dvdd_high avg i(vdvddmeter) from=26u to=30u
meas tran vdd_lost avg i(vvddmeter) from=46u to=50u
meas tran dvdd_lost avg i(vdvddmeter) from=46u to=50u
let static_low_na = (abs(vdd_low) + abs(dvdd_low)) / 5 * 1e9
let static_high_na = (abs(vdd_high) + abs(dvdd_high)) / 5 * 1e9
let static_lost_na = (abs(vdd_lost) + abs(dvdd_lost)) / 5 * 1e9

* states: inputs low at 20 us, high at 30 us, dvdd lost at 50 us; bias_ok low at 2 us, before vdd
let wrong = 0
meas tran ok_novdd find v(bias_ok) at=2u
meas tran ok_high find v(bias_ok) at=30u
if ok_novdd > 0.1 * logic_level or ok_high < 0.9 * logic_level
  echo "bias_ok: $&ok_novdd V before vdd, $&ok_high V with ok_h high"
  let wrong = wrong + 1
end
foreach output pd_h shed0_h shed1_h shed2_h
  meas tran at_low find v($output) at=20u
  meas tran at_high find v($output) at=30u
  meas tran at_lost find v($output) at=50u
  if at_low > low or at_high < high or at_lost > low
    echo "$output: $&at_low V, $&at_high V, $&at_lost V at the ends of the three windows"
    let wrong = wrong + 1
  end
end
foreach output pd_b shed0_b shed1_b shed2_b
  meas tran at_low find v($output) at=20u
  meas tran at_high find v($output) at=30u
  meas tran at_lost find v($output) at=50u
  if at_low < high or at_high > low or at_lost < high
    echo "$output: $&at_low V, $&at_high V, $&at_lost V at the ends of the three windows"
    let wrong = wrong + 1
  end
end

* edges, 10 to 90% of vdd, and delays from pd's midpoint, on the inputs' rise at 20 us and fall at 30 us
let edge_ns = 0
let delay_ns = 0
foreach output pd_h pd_b shed0_h shed0_b shed1_h shed1_b shed2_h shed2_b
  meas tran rise trig v($output) val=$&low rise=1 td=19u targ v($output) val=$&high rise=1 td=19u
  meas tran fall trig v($output) val=$&high fall=1 td=19u targ v($output) val=$&low fall=1 td=19u
  meas tran after_rise trig v(pd) val=$&logic_middle rise=1 td=19u targ v($output) val=$&middle cross=1 td=19u
  meas tran after_fall trig v(pd) val=$&logic_middle fall=1 td=29u targ v($output) val=$&middle cross=1 td=29u
  foreach figure rise fall
    if $figure * 1e9 > edge_ns
      let edge_ns = $figure * 1e9
    end
  end
  foreach figure after_rise after_fall
    if $figure * 1e9 > delay_ns
      let delay_ns = $figure * 1e9
    end
  end
end

* time from dvdd falling through 90% of its level until every output is back inactive
let start = 0.9 * logic_level
let default_us = 0
foreach output pd_h shed0_h shed1_h shed2_h
  meas tran back trig v(dvdd) val=$&start fall=1 td=37u targ v($output) val=$&low fall=1 td=38u
  if back * 1e6 > default_us
    let default_us = back * 1e6
  end
end
foreach output pd_b shed0_b shed1_b shed2_b
  meas tran back trig v(dvdd) val=$&start fall=1 td=37u targ v($output) val=$&high rise=1 td=38u
  if back * 1e6 > default_us
    let default_us = back * 1e6
  end
end

echo "edge_ns = $&edge_ns"
echo "delay_ns = $&delay_ns"
echo "static_low_na = $&static_low_na"
echo "static_high_na = $&static_high_na"
echo "static_lost_na = $&static_lost_na"
echo "default_us = $&default_us"

if wrong > 0
  echo "$&wrong outputs out of their state"
  quit 1
end
.endc
.end
