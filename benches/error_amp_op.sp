* error_amp_op: operating point of the error amplifier in the regulating LDO at 5 mA
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice

.param iload=5m

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout vout vref 0 ldo

* thermal voltage at the run's temperature
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)

* Slope factor replica: one 10 um finger at L 1 um and Vds 0.6 V, swept like the gm/ID table, so
* n = 1/(UT max gm/ID) is the table's own value at tt, slow_cold and fast_hot and also covers the crossings.
vreplicagate replica_gate 0 pwl(0 0 40u 0.9)
vreplicadrain replica_drain 0 0.6
xreplica replica_drain replica_gate 0 0 sg13_hv_nmos w=10u l=1u ng=1

.control
save vdd vout vref xdut.xamp.tail xdut.xamp.mirror xdut.gate thermal
save @n.xreplica.nsg13_hv_nmos[gm] @n.xreplica.nsg13_hv_nmos[ids]
save @n.xdut.xamp.xmp1.nsg13_hv_nmos[gm] @n.xdut.xamp.xmp2.nsg13_hv_nmos[gm]
save @n.xdut.xamp.xmp3.nsg13_hv_nmos[gm] @n.xdut.xamp.xmp4.nsg13_hv_nmos[gm]
save @n.xdut.xamp.xmp1.nsg13_hv_nmos[ids] @n.xdut.xamp.xmp2.nsg13_hv_nmos[ids]
save @n.xdut.xamp.xmp3.nsg13_hv_nmos[ids] @n.xdut.xamp.xmp4.nsg13_hv_nmos[ids]
save @n.xdut.xamp.xmn1.nsg13_hv_nmos[gm] @n.xdut.xamp.xmn2.nsg13_hv_nmos[gm]
save @n.xdut.xamp.xmn3.nsg13_hv_nmos[gm] @n.xdut.xamp.xmn4.nsg13_hv_nmos[gm]
save @n.xdut.xamp.xmn1.nsg13_hv_nmos[gds] @n.xdut.xamp.xmn2.nsg13_hv_nmos[gds]
save @n.xdut.xamp.xmn3.nsg13_hv_nmos[gds] @n.xdut.xamp.xmn4.nsg13_hv_nmos[gds]
save @n.xdut.xamp.xml1.nsg13_hv_pmos[gm] @n.xdut.xamp.xml2.nsg13_hv_pmos[gm]
save @n.xdut.xamp.xml1.nsg13_hv_pmos[ids] @n.xdut.xamp.xml2.nsg13_hv_pmos[ids]
save @n.xdut.xamp.xml1.nsg13_hv_pmos[cgg] @n.xdut.xamp.xml2.nsg13_hv_pmos[cgg]
save @n.xdut.xamp.xmr1.nsg13_hv_pmos[cgg] @n.xdut.xamp.xmr2.nsg13_hv_pmos[cgg]
save @n.xdut.xamp.xml1.nsg13_hv_pmos[cjd] @n.xdut.xamp.xml2.nsg13_hv_pmos[cjd]
save @n.xdut.xamp.xmp1.nsg13_hv_nmos[cdd] @n.xdut.xamp.xmp2.nsg13_hv_nmos[cdd]
save @n.xdut.xamp.xmp3.nsg13_hv_nmos[cdd] @n.xdut.xamp.xmp4.nsg13_hv_nmos[cdd]
save @n.xdut.xamp.xmp1.nsg13_hv_nmos[cjd] @n.xdut.xamp.xmp2.nsg13_hv_nmos[cjd]
save @n.xdut.xamp.xmp3.nsg13_hv_nmos[cjd] @n.xdut.xamp.xmp4.nsg13_hv_nmos[cjd]
save @n.xdut.xamp.xmr1.nsg13_hv_pmos[gds] @n.xdut.xamp.xmr2.nsg13_hv_pmos[gds]
save @n.xdut.xamp.xmt1.nsg13_hv_nmos[ids] @n.xdut.xamp.xmt2.nsg13_hv_nmos[ids]
save @n.xdut.xamp.xmt3.nsg13_hv_nmos[ids] @n.xdut.xamp.xmt4.nsg13_hv_nmos[ids]
save @n.xdut.xamp.xmt5.nsg13_hv_nmos[ids]
tran 20n 40u

* slope factor from the replica
let replica_gm_id = @n.xreplica.nsg13_hv_nmos[gm] / (@n.xreplica.nsg13_hv_nmos[ids] + 1e-18)
let ut = thermal[length(thermal) - 1]
let n_pair = 1 / (ut * vecmax(replica_gm_id))

* last time point
let end = length(time) - 1
let pair_gm = @n.xdut.xamp.xmp1.nsg13_hv_nmos[gm][end] + @n.xdut.xamp.xmp2.nsg13_hv_nmos[gm][end] + @n.xdut.xamp.xmp3.nsg13_hv_nmos[gm][end] + @n.xdut.xamp.xmp4.nsg13_hv_nmos[gm][end]
let pair_id = @n.xdut.xamp.xmp1.nsg13_hv_nmos[ids][end] + @n.xdut.xamp.xmp2.nsg13_hv_nmos[ids][end] + @n.xdut.xamp.xmp3.nsg13_hv_nmos[ids][end] + @n.xdut.xamp.xmp4.nsg13_hv_nmos[ids][end]
let out_gm = @n.xdut.xamp.xmn1.nsg13_hv_nmos[gm][end] + @n.xdut.xamp.xmn2.nsg13_hv_nmos[gm][end] + @n.xdut.xamp.xmn3.nsg13_hv_nmos[gm][end] + @n.xdut.xamp.xmn4.nsg13_hv_nmos[gm][end]
let out_gds = @n.xdut.xamp.xmn1.nsg13_hv_nmos[gds][end] + @n.xdut.xamp.xmn2.nsg13_hv_nmos[gds][end] + @n.xdut.xamp.xmn3.nsg13_hv_nmos[gds][end] + @n.xdut.xamp.xmn4.nsg13_hv_nmos[gds][end] + @n.xdut.xamp.xmr1.nsg13_hv_pmos[gds][end] + @n.xdut.xamp.xmr2.nsg13_hv_pmos[gds][end]
let mirror_gm = @n.xdut.xamp.xml1.nsg13_hv_pmos[gm][end] + @n.xdut.xamp.xml2.nsg13_hv_pmos[gm][end]
let mirror_id = abs(@n.xdut.xamp.xml1.nsg13_hv_pmos[ids][end] + @n.xdut.xamp.xml2.nsg13_hv_pmos[ids][end])
let tail_id = @n.xdut.xamp.xmt1.nsg13_hv_nmos[ids][end] + @n.xdut.xamp.xmt2.nsg13_hv_nmos[ids][end] + @n.xdut.xamp.xmt3.nsg13_hv_nmos[ids][end] + @n.xdut.xamp.xmt4.nsg13_hv_nmos[ids][end] + @n.xdut.xamp.xmt5.nsg13_hv_nmos[ids][end]

* Mirror node: gates of the mirror, the diode's drain junction, the pair's drains and the wire load.
* The diode's own drain-gate capacitance is inside cgg, which counts it a little high.
let mirror_c = 10f
let mirror_c = mirror_c + @n.xdut.xamp.xml1.nsg13_hv_pmos[cgg][end] + @n.xdut.xamp.xml2.nsg13_hv_pmos[cgg][end]
let mirror_c = mirror_c + @n.xdut.xamp.xmr1.nsg13_hv_pmos[cgg][end] + @n.xdut.xamp.xmr2.nsg13_hv_pmos[cgg][end]
let mirror_c = mirror_c + @n.xdut.xamp.xml1.nsg13_hv_pmos[cjd][end] + @n.xdut.xamp.xml2.nsg13_hv_pmos[cjd][end]
let mirror_c = mirror_c + @n.xdut.xamp.xmp1.nsg13_hv_nmos[cdd][end] + @n.xdut.xamp.xmp2.nsg13_hv_nmos[cdd][end]
let mirror_c = mirror_c + @n.xdut.xamp.xmp3.nsg13_hv_nmos[cdd][end] + @n.xdut.xamp.xmp4.nsg13_hv_nmos[cdd][end]
let mirror_c = mirror_c + @n.xdut.xamp.xmp1.nsg13_hv_nmos[cjd][end] + @n.xdut.xamp.xmp2.nsg13_hv_nmos[cjd][end]
let mirror_c = mirror_c + @n.xdut.xamp.xmp3.nsg13_hv_nmos[cjd][end] + @n.xdut.xamp.xmp4.nsg13_hv_nmos[cjd][end]

* Figures. The pair's source sits about 0.5 V above its bulk, so its own slope factor is below the
* replica's and this IC reads lower than the table's IC at the same current density.
let pair_gm_id = pair_gm / pair_id
let pair_ic = ((2 / (pair_gm_id * n_pair * ut) - 1)^2 - 1) / 4
let mirror_gm_id = mirror_gm / mirror_id
let vsg_mirror = v(vdd)[end] - v(xdut.xamp.mirror)[end]
let vgs_pair = v(vout)[end] - v(xdut.xamp.tail)[end]
let headroom_v = v(vref)[end] + vsg_mirror - vgs_pair
let gm_ea_us = 1e6 * pair_gm
let gain_db = 20 * log10(out_gm / out_gds)
let tail_ua = 1e6 * tail_id
let mirror_c_pf = 1e12 * mirror_c
let mirror_pole_mhz = 1e-6 * mirror_gm / (2 * pi * mirror_c)
let vout_v = v(vout)[end]
let gate_v = v(xdut.gate)[end]
print n_pair pair_gm_id pair_ic mirror_gm_id vsg_mirror vgs_pair headroom_v
print gm_ea_us gain_db tail_ua mirror_c_pf mirror_pole_mhz vout_v gate_v
.endc
.end
