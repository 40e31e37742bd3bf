* pass_op: operating point of the pass device, from ports and named nets
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

.param iload=1m

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* Second pass stage with its gate and output held at the regulating LDO's voltages, so
* that gm, gds and the gate's capacitances come from ac runs at its ports.
valonesupply alone_vdd 0 dc {vdd}
vgatedrive alone_gate 0 dc 0 ac 0
vouthold alone_out 0 dc 1.2 ac 0
xalone alone_vdd 0 alone_gate alone_out pass_stage

.include $ROOT/benches/operating_point.spice

.control
* pass stage in the regulating LDO, at its ports
let supply_v = v(vdd)
let gate_v = v(xdut.gate)
let vout_v = v(vout_pin)
let vsg_v = supply_v - gate_v
let vsd_v = supply_v - vout_v
set regulating = $curplot

* second pass stage at the same point
alter @valonesupply[dc] = $&supply_v
alter @vgatedrive[dc] = $&gate_v
alter @vouthold[dc] = $&vout_v
op
if $sim_status <> 0
  echo "no Newton operating point with the second pass stage held"
  quit 1
end
let current_ma = 1e3 * i(vouthold)
set held = $curplot

* gate drive: gm_p at 1 kHz, whole gate capacitance at 1 MHz
alter @vgatedrive[acmag] = 1
ac dec 3 1k 1meg
let gm_p = abs(i(vouthold)[0])
let c_gate = abs(i(vgatedrive)[length(frequency) - 1]) / (2 * pi * 1meg)
set driven = $curplot

* output drive: gds_p at 1 kHz, gate-to-output capacitance (Cc and Cgd) at 1 MHz
alter @vgatedrive[acmag] = 0
alter @vouthold[acmag] = 1
ac dec 3 1k 1meg
let gds_p = abs(i(vouthold)[0])
let c_miller = abs(i(vgatedrive)[length(frequency) - 1]) / (2 * pi * 1meg)
set loaded = $curplot

* figures
* C1 is all the gate capacitance that does not go to the output: Cgs, Cgb and the wire estimate.
setplot $regulating
let current_ma = {$held}.current_ma
let gm_p_ms = 1e3 * {$driven}.gm_p
let gds_p_us = 1e6 * {$loaded}.gds_p
let cgate_pf = 1e12 * {$driven}.c_gate
let cmiller_pf = 1e12 * {$loaded}.c_miller
let c1 = {$driven}.c_gate - {$loaded}.c_miller
let c1_pf = 1e12 * c1
let c2 = 200e-12
let cm = {$loaded}.c_miller
let p2_mhz = 1e-6 * {$driven}.gm_p * cm / (c1 * c2 + cm * (c1 + c2)) / (2 * pi)
print vsg_v vsd_v gate_v vout_v current_ma
print gm_p_ms gds_p_us cgate_pf cmiller_pf c1_pf p2_mhz
.endc
.end
