* top_load_step: 1 to 10 mA and back with 1 us edges, on the flat top cell, from the Newton operating point
* The flat rc extraction has some 14,000 resistors, so this deck starts from the operating point
* at 1 mA instead of the input ramp, and its window is 12 us instead of load_step's 60 us.
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice
.param iload=1m

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* 9 mA increment, 5 us plateau, more than twice the 2 us recovery window
istep vout 0 pwl(0 0 2u 0 3u 9m 8u 9m 9u 0)

.include $ROOT/benches/operating_point_top.spice

.control
save vout supply @istep[current]
tran 10n 12u
let step = @istep[current]
set wr_singlescale
set wr_vecnames
wrdata load_step.txt vout supply step
.endc
.end
