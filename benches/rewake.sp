* rewake: on at code 0, off for 0.5 us while the output is still near 1 V, then woken again
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.param code=0 iload=0.1m sleep=22u wake=22.5u

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* logic supply and pd, 1 ns edges through 1 kOhm
vdvdd dvdd 0 dc {dvdd}
vpd pd_drive 0 pwl(0 0 {sleep} 0 {sleep + 1n} {dvdd} {wake} {dvdd} {wake + 1n} 0)
rpd pd_drive pd 1k

* first start: code 3 from the ramp, then one step a microsecond from 15 us down to the row's
* code, held until the wake-up sets code 3 again
vfirst0 first0 0 pwl(0 0 15u 0 {15u + 1n} {level0} {wake} {level0} {wake + 1n} 0)
vfirst1 first1 0 pwl(0 0 16u 0 {16u + 1n} {level1} {wake} {level1} {wake + 1n} 0)
vfirst2 first2 0 pwl(0 0 17u 0 {17u + 1n} {level2} {wake} {level2} {wake + 1n} 0)

.include $ROOT/benches/wake_sequence.spice

.control
save vout supply pd bias_ok xdut.xbias.source count
tran 20n 39u
let source = v(xdut.xbias.source)
set wr_singlescale
set wr_vecnames
wrdata rewake.txt vout supply pd bias_ok source count
.endc
.end
