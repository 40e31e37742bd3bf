* bias_branch: ptat_bias with its start-up from the input ramp
.include $ROOT/cells/bias_startup.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1

vbiasmeter vdd bias_vdd 0
* pd low: pd_h at vss, pd_b at vdd
xbias bias_vdd 0 nbias pbias 0 bias_vdd ptat_bias
xstart vdd 0 nbias gate 0 vdd ok_h bias_startup

* the tail's five gates on nbias and the pass gate on the hold
xtail tail nbias 0 0 sg13_hv_nmos w=1200u l=2u ng=120
vtail tail 0 0.5
cgate gate 0 6p

.control
save vbiasmeter#branch v(xbias.source) supply
tran 20n 40u

* two mirror branches in the bias cell's supply current
let branch = vbiasmeter#branch / 2
let last = length(branch) - 1
let current_ua = 1e6 * branch[last]
let ir_mv = 1e3 * v(xbias.source)[last]
echo "current_ua = $&current_ua"
echo "ir_mv = $&ir_mv"
.endc
.end
