* load_step: ilow to ihigh and back with 1 us edges, from the settled operating point
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice
.param ilow=1m ihigh=10m iload={ilow}

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* 9 mA increment by default, 14 us plateau, released well after the 2 us recovery window
istep vout 0 pwl(0 0 30u 0 31u {ihigh-ilow} 45u {ihigh-ilow} 46u 0)

.control
save vout supply @istep[current]
tran 10n 60u
let step = @istep[current]
set wr_singlescale
set wr_vecnames
wrdata load_step.txt vout supply step
.endc
.end
