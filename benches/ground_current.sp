* ground_current: input current less load current, settled at 1 mA
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

.control
save vout vsupply#branch vstatic#branch
tran 50n 40u
let input = -vsupply#branch
let output = vstatic#branch
meas tran input_avg avg input from=38u to=40u
meas tran output_avg avg output from=38u to=40u
let iq_ua = 1e6 * (input_avg - output_avg)
echo "iq_ua = $&iq_ua"

* The row has only an upper limit, so a sign slip in either current must not read as a pass.
if output_avg <= 0
  echo "the static load draws no current from the output"
  quit 1
end
if iq_ua < 0
  echo "negative ground current"
  quit 1
end
.endc
.end
