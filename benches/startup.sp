* startup: output from the input ramp, 10 us unless a corner sets ramp
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice
.param ramp=10u iload=1m

vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

.tran {ramp / 500} {ramp + 30u}
.control
save vout supply
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt vout supply
.endc
.end
