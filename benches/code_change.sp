* code_change: the code stepped 3 to 0 and back, one step a microsecond, at 1 mA from the Newton operating point
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice
.param iload=1m

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1

* The deck drives the sheds itself, so controls.spice's shed sources are left unconnected.
* Down at 2, 3 and 4 us, back up at 5, 6 and 7 us, with 1 ns edges.
xdut vdd vout_pin vout vref 0 dvdd pd step0 step1 step2 bias_ok ldo
vstep0 step0_drive 0 pwl(0 0 2u 0 2.001u {dvdd} 7u {dvdd} 7.001u 0)
rstep0 step0_drive step0 1k
vstep1 step1_drive 0 pwl(0 0 3u 0 3.001u {dvdd} 6u {dvdd} 6.001u 0)
rstep1 step1_drive step1 1k
vstep2 step2_drive 0 pwl(0 0 4u 0 4.001u {dvdd} 5u {dvdd} 5.001u 0)
rstep2 step2_drive step2 1k

.include $ROOT/benches/operating_point.spice

.control
save vout dvdd step0 step1 step2
tran 10n 12u
let code = 3 - (v(step0) + v(step1) + v(step2)) / v(dvdd)
set wr_singlescale
set wr_vecnames
wrdata code_change.txt vout code
.endc
.end
