* Error amplifier: NMOS pair, PMOS mirror, tail mirrored from the bias
.subckt error_amp vdd vss inp inn out nbias on0 on1 on2

* tail, 5 units of the bias diode M1, 25 uA: one always on, groups of 2, 1 and 1 on on0..on2
xmt1 tail nbias vss vss sg13_hv_nmos w=240u l=2u ng=24
xmt2 tail0 nbias vss vss sg13_hv_nmos w=240u l=2u ng=24
xmt3 tail0 nbias vss vss sg13_hv_nmos w=240u l=2u ng=24
xmt4 tail1 nbias vss vss sg13_hv_nmos w=240u l=2u ng=24
xmt5 tail2 nbias vss vss sg13_hv_nmos w=240u l=2u ng=24

* Drain-side series switches at vdd level, so nbias sees no switching charge.
* With 8 uA a unit (the bias branch's upper limit), 5 um of switch a unit drops 10.1 mV at
* slow_cold. 20 um a unit drops 2.6 mV there and 5.3 mV in the worst case, ss at 1.62 V and 110 C.
xms0 tail on0 tail0 vss sg13_hv_nmos w=40u l=0.45u ng=4
xms1 tail on1 tail1 vss sg13_hv_nmos w=20u l=0.45u ng=2
xms2 tail on2 tail2 vss sg13_hv_nmos w=20u l=0.45u ng=2

* Pair at L 2 um, because at L 1 um its gds alone holds the gain near 42 dB (tt table, gm/gds 151 at IC 0.1).
* tt table, L 2 um, IC 0.1: 0.0148 uA/um and gm/gds 350, so 880 um a side for 12.5 uA, in 4 units
xmp1 mirror inp tail vss sg13_hv_nmos w=220u l=2u ng=22
xmp2 mirror inp tail vss sg13_hv_nmos w=220u l=2u ng=22
xmp3 mirror inp tail vss sg13_hv_nmos w=220u l=2u ng=22
xmp4 mirror inp tail vss sg13_hv_nmos w=220u l=2u ng=22
xmn1 out inn tail vss sg13_hv_nmos w=220u l=2u ng=22
xmn2 out inn tail vss sg13_hv_nmos w=220u l=2u ng=22
xmn3 out inn tail vss sg13_hv_nmos w=220u l=2u ng=22
xmn4 out inn tail vss sg13_hv_nmos w=220u l=2u ng=22

* Mirror at 0.040 uA/um (tt table, L 1 um, gm/ID 20, Vsg 0.625 V), so 320 um a side in 2 units.
* At fast_hot it runs near 0.056 uA/um and gm/ID 15. Reaching 18 there (0.014 uA/um) would take 1300 um
* a side and pull the mirror pole from 25 to about 7 MHz, and the headroom holds without it.
xml1 mirror mirror vdd vdd sg13_hv_pmos w=160u l=1u ng=16
xml2 mirror mirror vdd vdd sg13_hv_pmos w=160u l=1u ng=16
xmr1 out mirror vdd vdd sg13_hv_pmos w=160u l=1u ng=16
xmr2 out mirror vdd vdd sg13_hv_pmos w=160u l=1u ng=16

.ends error_amp
