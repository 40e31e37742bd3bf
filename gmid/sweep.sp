* gm/ID sweep of sg13_hv_nmos and sg13_hv_pmos, one finger of 10 um, |Vds| 0.6 V
* gmid.py fills in the corner's model library and temperature
.lib @MOSLIB@ @CORNER@
.temp @TEMP@
.param length=1u

vgn gn 0 0
vdn dn 0 0.6
xn dn gn 0 0 sg13_hv_nmos w=10u l={length} ng=1

vgp gp 0 0
vdp dp 0 -0.6
xp dp gp 0 0 sg13_hv_pmos w=10u l={length} ng=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach length @LENGTHS@
  alterparam length = $length
  reset
  save gn gp @n.xn.nsg13_hv_nmos[ids] @n.xn.nsg13_hv_nmos[gm] @n.xn.nsg13_hv_nmos[gds] @n.xn.nsg13_hv_nmos[cgg]
  save @n.xp.nsg13_hv_pmos[ids] @n.xp.nsg13_hv_pmos[gm] @n.xp.nsg13_hv_pmos[gds] @n.xp.nsg13_hv_pmos[cgg]
  dc vgn 0 1.8 0.005 vgp 0 0 1
  let vgs = v(gn)
  let n_id = @n.xn.nsg13_hv_nmos[ids]
  let n_gm = @n.xn.nsg13_hv_nmos[gm]
  let n_gds = @n.xn.nsg13_hv_nmos[gds]
  let n_cgg = @n.xn.nsg13_hv_nmos[cgg]
  wrdata nmos_l{$length}.txt vgs n_id n_gm n_gds n_cgg
  dc vgp 0 -1.8 -0.005 vgn 0 0 1
  let vsg = -v(gp)
  let p_id = @n.xp.nsg13_hv_pmos[ids]
  let p_gm = @n.xp.nsg13_hv_pmos[gm]
  let p_gds = @n.xp.nsg13_hv_pmos[gds]
  let p_cgg = @n.xp.nsg13_hv_pmos[cgg]
  wrdata pmos_l{$length}.txt vsg p_id p_gm p_gds p_cgg
end
.endc
.end
