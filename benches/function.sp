* function: start-up from the input ramp at 1 mA, then the 1 to 10 mA step and back
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice
.param iload=1m

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* 9 mA increment, 1 us edges
istep vout 0 pwl(0 0 40u 0 41u 9m 60u 9m 61u 0)

.control
save vout supply @istep[current]
tran 20n 80u
let step = @istep[current]
set wr_singlescale
set wr_vecnames
wrdata function.txt vout supply step
.endc
.end
