* Start-up of the PTAT bias, with the pass-gate hold
.subckt bias_startup vdd vss nbias pbias gate

* always-on charge of the sense node, well under 1 uA
xmc1 c1 vss vdd vdd sg13_hv_pmos w=0.5u l=10u
xmc2 sense vss c1 vdd sg13_hv_pmos w=0.5u l=10u

* discharge once nbias is up
xmd sense nbias vss vss sg13_hv_nmos w=10u l=1u

* injection into nbias while sense is high
xmi vdd sense nbias vss sg13_hv_nmos w=2u l=1u

* pass-gate hold while the bias is off
xmn hold sense vss vss sg13_hv_nmos w=1u l=1u
xmp hold sense vdd vdd sg13_hv_pmos w=1u l=1u
xmh gate hold vdd vdd sg13_hv_pmos w=10u l=0.45u

* wire-load estimates
cw1 sense vss 10f
cw2 c1 vss 10f
cw3 hold vss 10f
.ends bias_startup
