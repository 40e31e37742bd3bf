* pass_op: operating point of the pass device, whole LDO started from the input ramp
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice

.param iload=1m

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
xdut vdd vout vout vref 0 ldo

.control
save vout xdut.gate
save @n.xdut.xpass.xmp.nsg13_hv_pmos[vgs] @n.xdut.xpass.xmp.nsg13_hv_pmos[vds]
save @n.xdut.xpass.xmp.nsg13_hv_pmos[gm] @n.xdut.xpass.xmp.nsg13_hv_pmos[gds]
save @n.xdut.xpass.xmp.nsg13_hv_pmos[cgs] @n.xdut.xpass.xmp.nsg13_hv_pmos[cgb]
save @n.xdut.xpass.xmp.nsg13_hv_pmos[cgd] @n.xdut.xpass.xmp.nsg13_hv_pmos[cgsol]
save @n.xdut.xpass.xmp.nsg13_hv_pmos[cgdol] @n.xdut.xpass.xmp.nsg13_hv_pmos[cgg]
save @n.xdut.xpass.xmp.nsg13_hv_pmos[vdss]
tran 20n 40u

* last time point
* PSP gives vgs, vds and vdss of a PMOS as magnitudes, so they read as Vsg, Vsd and Vsd,sat.
let last = length(vout) - 1
let vsg_v = @n.xdut.xpass.xmp.nsg13_hv_pmos[vgs][last]
let vsd_v = @n.xdut.xpass.xmp.nsg13_hv_pmos[vds][last]
let vdsat_v = @n.xdut.xpass.xmp.nsg13_hv_pmos[vdss][last]
let gate_v = xdut.gate[last]
let vout_v = vout[last]
let gm_p_ms = 1e3 * @n.xdut.xpass.xmp.nsg13_hv_pmos[gm][last]
let gds_p_us = 1e6 * @n.xdut.xpass.xmp.nsg13_hv_pmos[gds][last]

* PSP reports the intrinsic charges (cgs, cgb, cgd) apart from the overlaps (cgsol, cgdol).
* The bulk sits on the source, so Cgb counts as gate-to-source here.
let cgs = @n.xdut.xpass.xmp.nsg13_hv_pmos[cgs][last] + @n.xdut.xpass.xmp.nsg13_hv_pmos[cgb][last] + @n.xdut.xpass.xmp.nsg13_hv_pmos[cgsol][last]
let cgd = @n.xdut.xpass.xmp.nsg13_hv_pmos[cgd][last] + @n.xdut.xpass.xmp.nsg13_hv_pmos[cgdol][last]
let cgg = @n.xdut.xpass.xmp.nsg13_hv_pmos[cgg][last] + @n.xdut.xpass.xmp.nsg13_hv_pmos[cgsol][last] + @n.xdut.xpass.xmp.nsg13_hv_pmos[cgdol][last]
let cgg_pf = 1e12 * cgg
let cgs_pf = 1e12 * cgs
let cgd_pf = 1e12 * cgd

* second pole
* Cc is the drawn value of pass_stage, 8 units of 37.6 um square at the typical 1.5 fF/um2,
* so it does not follow the cap corner.
let cc = 8 * 37.6 * 37.6 * 1.5e-15
let c1 = cgs + 0.5e-12
let c2 = 200e-12
let gm_p = @n.xdut.xpass.xmp.nsg13_hv_pmos[gm][last]
let cc_pf = 1e12 * cc
let c1_pf = 1e12 * c1
let p2_mhz = 1e-6 * gm_p * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * pi)

print vsg_v vsd_v vdsat_v gate_v vout_v
print gm_p_ms gds_p_us cgg_pf cgs_pf cgd_pf
print cc_pf c1_pf p2_mhz
.endc
.end
