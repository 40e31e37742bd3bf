* PTAT beta-multiplier bias
.subckt ptat_bias vdd vss nbias pbias

* NMOS diode M1, one unit: tt table, L 1 um, IC 0.2 at 5 uA is 0.057 uA/um, so 88 um
xm1 nbias nbias vss vss sg13_hv_nmos w=88u l=1u ng=8

* M2, K = 8 units with the resistor in its source and its bulk on vss, so I R = (kT/q) ln 8
xm2a pbias nbias source vss sg13_hv_nmos w=88u l=1u ng=8
xm2b pbias nbias source vss sg13_hv_nmos w=88u l=1u ng=8
xm2c pbias nbias source vss sg13_hv_nmos w=88u l=1u ng=8
xm2d pbias nbias source vss sg13_hv_nmos w=88u l=1u ng=8
xm2e pbias nbias source vss sg13_hv_nmos w=88u l=1u ng=8
xm2f pbias nbias source vss sg13_hv_nmos w=88u l=1u ng=8
xm2g pbias nbias source vss sg13_hv_nmos w=88u l=1u ng=8
xm2h pbias nbias source vss sg13_hv_nmos w=88u l=1u ng=8

* R: 54 mV / 5 uA is 10.8 kOhm, 4 segments of 11 squares of rppd at 260 Ohm/sq
xr1 source r1 vss rppd w=1u l=11u
xr2 r1 r2 vss rppd w=1u l=11u
xr3 r2 r3 vss rppd w=1u l=11u
xr4 r3 vss vss rppd w=1u l=11u

* PMOS mirror 1:1, diode on M2's side
xm3 nbias pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xm4 pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2

* wire-load estimates
cw1 nbias vss 10f
cw2 pbias vss 10f
cw3 source vss 10f
.ends ptat_bias
