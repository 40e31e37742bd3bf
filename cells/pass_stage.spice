* PMOS pass device with Miller compensation
.subckt pass_stage vdd gate vout

* pass device: Vsg 0.87 V at 10 mA at tt (2.5 uA/um, L 0.45 um), 400 fingers of 10 um
xmp drain inner source source sg13_hv_pmos w=4000u l=0.45u ng=400

* Cc 17 pF as 8 units of 37.6 um square cap_cmim, top plate on the gate
xc1 inner drain cap_cmim w=37.6u l=37.6u
xc2 inner drain cap_cmim w=37.6u l=37.6u
xc3 inner drain cap_cmim w=37.6u l=37.6u
xc4 inner drain cap_cmim w=37.6u l=37.6u
xc5 inner drain cap_cmim w=37.6u l=37.6u
xc6 inner drain cap_cmim w=37.6u l=37.6u
xc7 inner drain cap_cmim w=37.6u l=37.6u
xc8 inner drain cap_cmim w=37.6u l=37.6u

* wire-load estimates: gate net, supply and output paths
rwg gate inner 20
cwg inner vdd 0.5p
rws vdd source 0.2
rwd drain vout 0.2
.ends pass_stage
