* startup_idle: bias_startup alone, once the bias runs
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1

vmeter vdd start_vdd 0
* pd low: pd_h at vss, pd_b at vdd
xstart start_vdd 0 nbias gate 0 start_vdd ok_h bias_startup

* nbias from one M1 unit at 3.5 uA, the least branch current that the bias row admits
ibias vdd nbias pwl(0 0 10u 3.5u)
xdiode nbias nbias 0 0 sg13_hv_nmos w=240u l=2u ng=24

* The pass gate is held 1 V below vdd, just past the pass device's largest Vsg at 10 mA,
* where the hold PMOS leaks the most.
vgate vdd gate 1

.control
save vmeter#branch v(xstart.sense)
tran 20n 40u

let last = length(vmeter#branch) - 1
let current_ua = vmeter#branch[last] * 1e6
let sense_mv = v(xstart.sense)[last] * 1e3
echo "current_ua = $&current_ua"
echo "sense_mv = $&sense_mv"

* The current row has only an upper limit, so a sign slip must not read as a pass.
if current_ua le 0
  echo "the start-up draws no current from vdd"
  quit 1
end
.endc
.end
