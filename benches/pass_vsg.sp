* pass_vsg: pass_stage alone, Vsg at 10 mA with the output held at 1.2 V
vsupply vdd 0 {vdd}
vsourcegate vdd gate dc 0.9
vouthold vout 0 dc 1.2
xpass vdd 0 gate vout pass_stage

.control
dc vsourcegate 0.6 1.4 1m
let current_ma = 1e3 * i(vouthold)
meas dc vsg_v when current_ma=10
print vsg_v
.endc
.end
