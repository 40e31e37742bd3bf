* dc_error: settled output after the input ramp
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout vout vref 0 ldo

.control
save vout supply
tran 50n 40u
set wr_singlescale
set wr_vecnames
wrdata dc_error.txt vout supply
.endc
.end
