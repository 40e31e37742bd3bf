* modes_function: ldo_ctrl's RTL in d_cosim driving the regulator through wake-up, code changes, a load step, power-down and the loss of dvdd
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice

* 1 mA is the one load inside both code 0's range and code 3's, so the load can stay put from
* the wake-up into code 0 through the range change to the start of the step.
.param iload=1m ihigh=10m

* ngspice stopped on "timestep too small" at fast_logic_high (ff, 110 C, 1.62 V, dvdd 1.32 V) as
* the bridge began the code's second step down. A 1 TOhm shunt from every node to ground lets
* the run through; it adds 1 pA at 1 V, far below anything this bench reads.
.options rshunt=1e12

* sequence
.param reset_end=1u ramp=4u range_up=24u step_rise=29u step_fall=35u sleep=40u wake=45u
.param reset_start=58u loss=59u restore=64u release=67u

vsupply supply 0 pwl(0 0 {ramp} 0 {ramp + 10u} {vdd})
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* 9 mA step, 1 us edges
istep vout 0 pwl(0 0 {step_rise} 0 {step_rise + 1u} {ihigh - iload} {step_fall} {ihigh - iload}
+ {step_fall + 1u} 0)

* logic supply, lost with a 1 us fall and restored
vdvdd dvdd 0 pwl(0 {dvdd} {loss} {dvdd} {loss + 1u} 0 {restore} 0 {restore + 1u} {dvdd})

* tile requests at logic levels (0 and 1 V), 1 ns edges
vrst rst_n 0 pwl(0 0 {reset_end} 0 {reset_end + 1n} 1 {reset_start} 1 {reset_start + 1n} 0
+ {release} 0 {release + 1n} 1)
ven en_req 0 pwl(0 1 {sleep} 1 {sleep + 1n} 0 {wake} 0 {wake + 1n} 1)
vrange1 range1 0 pwl(0 0 {range_up} 0 {range_up + 1n} 1)
vrange0 range0 0 pwl(0 0 {range_up} 0 {range_up + 1n} 1)

* Every input goes straight into a two-flop synchroniser, which resolves to 0 or 1, so each
* bridge has one threshold and no unknown band, and adds only the minimum delay. bias_ok
* switches at half the corner's dvdd (0.54 to 0.66 V), as a gate on dvdd does.
arequests [rst_n en_req range1 range0] [rst_n_d en_req_d range1_d range0_d] request_bridge
.model request_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
abias_ok [bias_ok] [bias_ok_d] bias_ok_bridge
.model bias_ok_bridge adc_bridge in_low={dvdd / 2} in_high={dvdd / 2} rise_delay=1p fall_delay=1p

* the logic
* d_cosim cuts the analog step back to an output that Icarus produced inside it. When ngspice
* then splits the shortened step, Icarus is asked to run backwards and prints "Error: time
* reversal in Icarus Shim VPI", which voids the run. An output delay above the 20 ns maximum
* step hands every output over without a cut, at the cost of 25 ns of lag behind the clock edge.
acontrol [rst_n_d en_req_d range1_d range0_d bias_ok_d] [pd_d shed2_d shed1_d shed0_d ready_d] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["ldo_ctrl_cosim.vvp"] delay=25n

* outputs at logic levels with a standard cell's 1 ns edges, then at dvdd level through 1 kOhm
acontrols [pd_d shed0_d shed1_d shed2_d ready_d] [pd_level shed0_level shed1_level shed2_level ready]
+ control_bridge
.model control_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
bpd pd_drive 0 v = v(dvdd) * v(pd_level)
rpd pd_drive pd 1k
bshed0 shed0_drive 0 v = v(dvdd) * v(shed0_level)
rshed0 shed0_drive shed0 1k
bshed1 shed1_drive 0 v = v(dvdd) * v(shed1_level)
rshed1 shed1_drive shed1 1k
bshed2 shed2_drive 0 v = v(dvdd) * v(shed2_level)
rshed2 shed2_drive shed2 1k

.control
* build the logic into the run folder; a failed build stops the run
shell rm -f ldo_ctrl_cosim.vvp
shell iverilog -g2012 -o ldo_ctrl_cosim.vvp $ROOT/benches/ldo_ctrl_cosim.sv $ROOT/rtl/ldo_ctrl.sv
if $shellstatus ne 0
  echo "Error: iverilog could not build the control logic"
  quit 1
end

* the maximum step stays below the logic's 25 ns output delay
save vout supply dvdd bias_ok rst_n en_req ready pd_level shed0_level shed1_level shed2_level @istep[current]
tran 20n 76u 0 20n
let step = @istep[current]
let pd = pd_level
let shed0 = shed0_level
let shed1 = shed1_level
let shed2 = shed2_level
set wr_singlescale
set wr_vecnames
wrdata modes_function.txt vout supply dvdd bias_ok rst_n en_req ready pd shed0 shed1 shed2 step
.endc
.end
