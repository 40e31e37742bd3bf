* loop_gain: loop broken at vsense, Middlebrook's voltage and current injection
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vsense vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* injection at the sense point, both zero at DC
vinject vsense vout dc 0 ac 0
iinject 0 vsense dc 0 ac 0

.include $ROOT/benches/operating_point.spice

.control
* current injection: share of the injected current that flows back into the output
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 1g
let current_ratio = i(vinject) / (1 - i(vinject))

* voltage injection
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 40 10 1g
let voltage_ratio = -v(vout) / v(vsense)
let load_conductance_us = 1e6 * abs(i(vstatic)[0] / v(vout)[0])

let loop = (voltage_ratio * ac1.current_ratio - 1) / (voltage_ratio + ac1.current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / PI * cph(loop)

* Below its second pole a negative-feedback loop has a phase between 0 and -90 deg. A sign
* error moves it by 180 deg and would read as a large margin, so the run stops there. The bound
* is 90 deg because at code 0 and 0.1 mA the dominant pole sits near 10 Hz (-46 deg there).
if abs(loop_phase[0]) > 90
  echo "loop phase at 10 Hz is not that of negative feedback"
  quit 1
end

* A run in dropout keeps vout near vref and the bias running, so the state check passes it,
* but its loop has no gain and its margin means nothing.
let dc_gain_db = loop_db[0]
if dc_gain_db lt 40
  echo "loop gain of only $&dc_gain_db dB at 10 Hz, so the loop is not regulating"
  quit 1
end
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "load_conductance_us = $&load_conductance_us"
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_phase
.endc
.end
