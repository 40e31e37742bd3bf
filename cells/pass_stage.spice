* PMOS pass device with Miller compensation
.subckt pass_stage vdd vss gate vout

* pass device, L 0.45 um, 400 fingers of 10 um
* Width is set by headroom at 10 mA: slow_cold table, L 0.45 um, 2.5 uA/um gives Vsg 0.965 V
* (tt 0.865 V), so the gate stays near 0.65 V at 1.62 V input, above the amplifier's 0.47 V floor.
* At 1 mA fast_hot (0.25 uA/um, gm/ID 13.5) gm_p is 13.5 mS, enough for a second pole near 8 MHz.
xmp drain inner source source sg13_hv_pmos w=4000u l=0.45u ng=400

* Cc 17 pF, for a unity-gain frequency near 3 MHz with gm_ea of 300 to 380 uS
* 8 units of 37.6 um square cap_cmim (2.12 pF each at 1.5 fF/um2), top plate on the gate
xc1 inner drain cap_cmim w=37.6u l=37.6u
xc2 inner drain cap_cmim w=37.6u l=37.6u
xc3 inner drain cap_cmim w=37.6u l=37.6u
xc4 inner drain cap_cmim w=37.6u l=37.6u
xc5 inner drain cap_cmim w=37.6u l=37.6u
xc6 inner drain cap_cmim w=37.6u l=37.6u
xc7 inner drain cap_cmim w=37.6u l=37.6u
xc8 inner drain cap_cmim w=37.6u l=37.6u

* wire-load estimates, returned to the substrate
rwg gate inner 20
cwg inner vss 0.5p
rws vdd source 0.2
rwd drain vout 0.2
cws source vss 10f
cwd drain vss 10f
.ends pass_stage
