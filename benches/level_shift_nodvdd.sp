* level_shift_nodvdd: vdd's ramp with dvdd absent, then dvdd's arrival with every input low
vsupply supply 0 pwl(0 0 10u {vdd})
vvddmeter supply vdd 0
vlogic logic 0 pwl(0 0 20u 0 21u {dvdd})
vdvddmeter logic dvdd 0

* inputs low from dvdd-level sources through 1 kOhm; ok_h up with vdd, as a running bias makes it
vinput drive 0 0
rpd drive pd 1k
rshed0 drive shed0 1k
rshed1 drive shed1 1k
rshed2 drive shed2 1k
vok ok_h 0 pwl(0 0 10u {vdd})

xshift vdd 0 dvdd pd shed0 shed1 shed2 ok_h pd_h pd_b shed0_h shed0_b shed1_h shed1_b
+ shed2_h shed2_b bias_ok level_shift

* loads as in benches/level_shift.sp
cpd_b pd_b 0 300f
cpd_h pd_h 0 50f
cshed0_b shed0_b 0 50f
cshed1_b shed1_b 0 50f
cshed2_b shed2_b 0 50f
cshed0_h shed0_h 0 50f
cshed1_h shed1_h 0 50f
cshed2_h shed2_h 0 50f
cbias_ok bias_ok 0 20f

.control
save vvddmeter#branch vdvddmeter#branch v(vdd) v(pd_h) v(pd_b) v(shed0_h) v(shed0_b)
+ v(shed1_h) v(shed1_b) v(shed2_h) v(shed2_b)
tran 5n 30u

let top = v(vdd)[length(v(vdd)) - 1]

* static current with dvdd at 0 V, a fifth of the cell's for each channel, each pin at its magnitude
meas tran vdd_absent avg i(vvddmeter) from=16u to=20u
meas tran dvdd_absent avg i(vdvddmeter) from=16u to=20u
let static_na = (abs(vdd_absent) + abs(dvdd_absent)) / 5 * 1e9

* Each output must be inactive from the ramp's end on, also while dvdd arrives.
* The excursion is the largest move of any output towards its active level after 12 us.
let excursion_mv = 0
foreach output pd_h shed0_h shed1_h shed2_h
  meas tran peak max v($output) from=12u to=30u
  if peak * 1e3 > excursion_mv
    let excursion_mv = peak * 1e3
  end
end
foreach output pd_b shed0_b shed1_b shed2_b
  meas tran dip min v($output) from=12u to=30u
  if (top - dip) * 1e3 > excursion_mv
    let excursion_mv = (top - dip) * 1e3
  end
end

echo "static_na = $&static_na"
echo "excursion_mv = $&excursion_mv"

if excursion_mv > 0.1 * top * 1e3
  echo "an output left its inactive state"
  quit 1
end
.endc
.end
