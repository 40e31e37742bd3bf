* load_step: ilow to ihigh and back with 1 us edges, from the Newton operating point at ilow
* The deck starts from the operating point instead of the input ramp, as top_load_step does,
* which gave the same droop and recovery to the printed digits in under a third of the time.
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice
.param ilow=1m ihigh=10m iload={ilow}

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* 9 mA increment by default, 5 us plateau, more than twice the 2 us recovery window
istep vout 0 pwl(0 0 2u 0 3u {ihigh-ilow} 8u {ihigh-ilow} 9u 0)

.include $ROOT/benches/operating_point.spice

.control
save vout supply @istep[current]
tran 10n 12u
let step = @istep[current]
set wr_singlescale
set wr_vecnames
wrdata load_step.txt vout supply step
.endc
.end
