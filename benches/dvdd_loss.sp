* dvdd_loss: input ramp with pd high, then the logic supply falls to 0 V
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.param code=3 iload=1m loss=15u fall=1u

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* The controls come from gates on the logic supply, so they fall with it, each through 1 kOhm.
vdvdd dvdd 0 pwl(0 {dvdd} {loss} {dvdd} {loss + fall} 0)
bpd pd_drive 0 v = v(dvdd)
rpd pd_drive pd 1k
.param on0={code < 3 ? 1 : 0} on1={code < 2 ? 1 : 0} on2={code < 1 ? 1 : 0}
bshed0 shed0_drive 0 v = {on0} * v(dvdd)
bshed1 shed1_drive 0 v = {on1} * v(dvdd)
bshed2 shed2_drive 0 v = {on2} * v(dvdd)
rshed0 shed0_drive shed0 1k
rshed1 shed1_drive shed1 1k
rshed2 shed2_drive shed2 1k

.control
save vout supply dvdd xdut.xbias.source
tran 20n 40u
let source = v(xdut.xbias.source)
set wr_singlescale
set wr_vecnames
wrdata dvdd_loss.txt vout supply dvdd source
.endc
.end
