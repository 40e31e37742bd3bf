* error_amp_op: operating point of the error amplifier at 5 mA, from ports and named nets
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

.param iload=5m

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

* Second amplifier on its own bias, start-up and reference, inputs at vref and output held at
* the regulating gate voltage, so that its gm, output conductance and mirror pole come from ac
* runs. On the bench's 1 kOhm reference node its inputs would move the mirror pole.
vreplicameter vdd replica_vdd 0
xreplicabias replica_vdd 0 replica_nbias replica_pbias 0 replica_vdd ptat_bias
xreplicastart replica_vdd 0 replica_nbias replica_hold 0 replica_vdd replica_ok bias_startup
* start-up hold output, loaded like the pass gate
chold replica_hold 0 6p
vreplicareference replica_reference 0 {vref}
vtailmeter replica_vss 0 0
xreplica vdd replica_vss replica_inp replica_reference replica_out replica_nbias vdd vdd vdd error_amp
vinput replica_inp replica_reference dc 0 ac 0
vhold replica_out 0 dc 0.9 ac 0

* ac current into the mirror node, for its own pole and capacitance
imirror 0 xreplica.mirror dc 0 ac 0

* replica nodes start where the regulating LDO's do
.nodeset v(replica_nbias)=0.6 v(replica_pbias)={vdd-0.86} v(xreplicabias.source)=0.05
+ v(xreplica.tail)={vref-0.74} v(xreplica.mirror)={vdd-0.7} v(xreplicastart.sense)=0
+ v(replica_hold)={vdd} v(xreplicastart.c1)={vdd-0.1} v(xreplicastart.c2)={vdd-0.22}
+ v(xreplicastart.c3)={vdd-0.4} v(xreplica.tail0)={vref-0.74} v(xreplica.tail1)={vref-0.74}
+ v(xreplica.tail2)={vref-0.74} v(xreplicastart.top)={vdd} v(xreplicastart.okn)=0 v(xreplicastart.mid)=0
+ v(replica_ok)={vdd}

* Slope factor: one 10 um finger at L 1 um and Vds 0.6 V, swept like the gm/ID table, so
* n = 1/(UT max gm/ID) is the table's own value at every corner and crossing.
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)
vslopegate slope_gate 0 dc 0
vslopedrain slope_drain 0 0.6
xslope slope_drain slope_gate 0 0 sg13_hv_nmos w=10u l=1u ng=1

.include $ROOT/benches/operating_point.spice

.control
* headroom in the regulating LDO
let vsg_mirror = v(vdd) - v(xdut.xamp.mirror)
let vgs_pair = v(vout) - v(xdut.xamp.tail)
let headroom_v = v(vref) + vsg_mirror - vgs_pair
let vout_v = v(vout)
let gate_v = v(xdut.gate)
let nbias_v = v(xdut.nbias)

* second amplifier at the regulating gate voltage
set regulating = $curplot
alter @vhold[dc] = $&gate_v
op
if $sim_status <> 0
  echo "no Newton operating point with the replica's output held"
  quit 1
end
set held = $curplot

* The replica's bias is self-biased too, and running_state.spice checks only the regulating
* LDO, so both nbias nodes must sit where the checked op put the LDO's.
let replica_drift_mv = 1e3 * (abs(v(replica_nbias) - {$regulating}.nbias_v) + abs(v(xdut.nbias) - {$regulating}.nbias_v))
echo "replica_drift_mv = $&replica_drift_mv"
if replica_drift_mv gt 2
  echo "replica bias differs from the regulating LDO's bias by more than 2 mV"
  quit 1
end
let tail = i(vtailmeter)

* transconductance, ac on the positive input
alter @vinput[acmag] = 1
ac lin 1 1k 1k
let gm_ea = abs(i(vhold))
set driven = $curplot

* mirror node alone, driven by a current with the inputs and output held
alter @vinput[acmag] = 0
alter @imirror[acmag] = 1
ac dec 40 1k 1g
let mirror_impedance = abs(v(xreplica.mirror))
let mirror_corner = mirror_impedance[0] / sqrt(2)
meas ac mirror_pole when mirror_impedance=$&mirror_corner fall=1
let mirror_conductance = 1 / mirror_impedance[0]
set injected = $curplot

* output conductance, ac on the held output
alter @imirror[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 1k 1k
let gout = abs(i(vhold))
set loaded = $curplot

* slope factor, from a gate ramp slow enough that its overlap current is a few pA
alter @vslopegate[pwl] = [ 0 0 1m 0.9 ]
save thermal slope_gate vslopedrain#branch
tran 1u 1m 0 1u
let slope_id = -vslopedrain#branch
let slope_on = slope_id gt 1e-9
let slope_log_id = ln(abs(slope_id) + 1e-18)
let slope_gm_id = slope_on * deriv(slope_log_id) / deriv(v(slope_gate))
let ut = thermal[length(thermal) - 1]
let n_pair = 1 / (ut * vecmax(slope_gm_id))
set swept = $curplot

* figures
* The pair splits the input in half, so each side carries gm_ea/2 into the mirror diode.
setplot $regulating
let tail_ua = 1e6 * {$held}.tail
let pair_gm_id = {$driven}.gm_ea / ({$held}.tail / 2)
let n_pair = {$swept}.n_pair
let pair_ic = ((2 / (pair_gm_id * n_pair * {$swept}.ut) - 1)^2 - 1) / 4
let mirror_gm = {$injected}.mirror_conductance
let mirror_gm_id = mirror_gm / ({$held}.tail / 2)
let mirror_pole_mhz = 1e-6 * {$injected}.mirror_pole
let mirror_c_pf = 1e12 * mirror_gm / (2 * pi * {$injected}.mirror_pole)
let gm_ea_us = 1e6 * {$driven}.gm_ea
let gain_db = 20 * log10({$driven}.gm_ea / {$loaded}.gout)
print n_pair pair_gm_id pair_ic mirror_gm_id vsg_mirror vgs_pair headroom_v
print gm_ea_us gain_db tail_ua mirror_c_pf mirror_pole_mhz vout_v gate_v
.endc
.end
