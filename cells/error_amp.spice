* Error amplifier: NMOS pair, PMOS mirror, tail mirrored from the bias
.subckt error_amp vdd vss inp inn out nbias

* tail, 5 units of the bias diode M1, 25 uA
xmt1 tail nbias vss vss sg13_hv_nmos w=88u l=1u ng=8
xmt2 tail nbias vss vss sg13_hv_nmos w=88u l=1u ng=8
xmt3 tail nbias vss vss sg13_hv_nmos w=88u l=1u ng=8
xmt4 tail nbias vss vss sg13_hv_nmos w=88u l=1u ng=8
xmt5 tail nbias vss vss sg13_hv_nmos w=88u l=1u ng=8

* pair, IC 0.1 at 12.5 uA: tt table L 1 um gives 0.030 uA/um, so 420 um a side in 4 units
xmp1 mirror inp tail vss sg13_hv_nmos w=105u l=1u ng=10
xmp2 mirror inp tail vss sg13_hv_nmos w=105u l=1u ng=10
xmp3 mirror inp tail vss sg13_hv_nmos w=105u l=1u ng=10
xmp4 mirror inp tail vss sg13_hv_nmos w=105u l=1u ng=10
xmn1 out inn tail vss sg13_hv_nmos w=105u l=1u ng=10
xmn2 out inn tail vss sg13_hv_nmos w=105u l=1u ng=10
xmn3 out inn tail vss sg13_hv_nmos w=105u l=1u ng=10
xmn4 out inn tail vss sg13_hv_nmos w=105u l=1u ng=10

* mirror at gm/ID 18: tt table L 1 um gives 0.070 uA/um, so 180 um a side in 2 units
xml1 mirror mirror vdd vdd sg13_hv_pmos w=90u l=1u ng=9
xml2 mirror mirror vdd vdd sg13_hv_pmos w=90u l=1u ng=9
xmr1 out mirror vdd vdd sg13_hv_pmos w=90u l=1u ng=9
xmr2 out mirror vdd vdd sg13_hv_pmos w=90u l=1u ng=9

* wire-load estimates
cw1 tail vss 10f
cw2 mirror vss 10f
.ends error_amp
