* startup: output from the 10 us input ramp
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout vout vref 0 ldo

.control
save vout supply
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata startup.txt vout supply
.endc
.end
