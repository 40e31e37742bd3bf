* PMOS pass device with Miller compensation
.subckt pass_stage vdd vss gate vout

* pass device, L 0.45 um, 400 fingers of 10 um as 8 units of 50, two to a row
* Width is set by headroom at 10 mA: slow_cold table, L 0.45 um, 2.5 uA/um gives Vsg 0.965 V
* (tt 0.865 V), so the gate stays near 0.65 V at 1.62 V input, above the amplifier's 0.47 V floor.
* At 1 mA fast_hot (0.25 uA/um, gm/ID 13.5) gm_p is 13.5 mS, enough for a second pole near 8 MHz.
xmp1 vout gate vdd vdd sg13_hv_pmos w=500u l=0.45u ng=50
xmp2 vout gate vdd vdd sg13_hv_pmos w=500u l=0.45u ng=50
xmp3 vout gate vdd vdd sg13_hv_pmos w=500u l=0.45u ng=50
xmp4 vout gate vdd vdd sg13_hv_pmos w=500u l=0.45u ng=50
xmp5 vout gate vdd vdd sg13_hv_pmos w=500u l=0.45u ng=50
xmp6 vout gate vdd vdd sg13_hv_pmos w=500u l=0.45u ng=50
xmp7 vout gate vdd vdd sg13_hv_pmos w=500u l=0.45u ng=50
xmp8 vout gate vdd vdd sg13_hv_pmos w=500u l=0.45u ng=50

* Cc 17 pF, for a unity-gain frequency near 3 MHz with gm_ea of 300 to 380 uS
* 8 units of 37.6 um square cap_cmim (2.12 pF each at 1.5 fF/um2), top plate on the gate
xc1 gate vout cap_cmim w=37.6u l=37.6u
xc2 gate vout cap_cmim w=37.6u l=37.6u
xc3 gate vout cap_cmim w=37.6u l=37.6u
xc4 gate vout cap_cmim w=37.6u l=37.6u
xc5 gate vout cap_cmim w=37.6u l=37.6u
xc6 gate vout cap_cmim w=37.6u l=37.6u
xc7 gate vout cap_cmim w=37.6u l=37.6u
xc8 gate vout cap_cmim w=37.6u l=37.6u
.ends pass_stage
