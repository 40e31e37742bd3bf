* wakeup: input ramp with pd high, pd falling at 15 us, then the control logic's code sequence
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.param code=3 iload=1m wake=15u

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* logic supply and pd, 1 ns edge through 1 kOhm
vdvdd dvdd 0 dc {dvdd}
vpd pd_drive 0 pwl(0 {dvdd} {wake} {dvdd} {wake + 1n} 0)
rpd pd_drive pd 1k

* code 3 from the ramp: nothing is shed before the wake-up
vfirst0 first0 0 0
vfirst1 first1 0 0
vfirst2 first2 0 0
.include $ROOT/benches/wake_sequence.spice

.control
save vout supply pd bias_ok xdut.xbias.source count
tran 20n 31u
let source = v(xdut.xbias.source)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vout supply pd bias_ok source count
.endc
.end
