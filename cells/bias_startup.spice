* Start-up of the PTAT bias, with the pass-gate hold
.subckt bias_startup vdd vss nbias gate pd_h pd_b ok_h

* always-on charge of the sense node
* 4 x 10 um of 0.4 um PMOS with the gate on vss: 0.14 to 0.25 uA from slow_cold to fast_hot
xmc1 c1 vss top vdd sg13_hv_pmos w=0.4u l=10u
xmc2 c2 vss c1 vdd sg13_hv_pmos w=0.4u l=10u
xmc3 c3 vss c2 vdd sg13_hv_pmos w=0.4u l=10u
xmc4 sense vss c3 vdd sg13_hv_pmos w=0.4u l=10u

* ramp and wake-up coupling
* The charge chain is far too weak to follow a 10 us ramp below 1 V, so 216 fF from pd_b
* keeps sense at 70 to 85% of vdd and the gate hold on from early in the ramp. pd_b follows
* vdd on the ramp and rises when pd falls, which kicks sense to 1.2 V within 20 ns of a
* wake-up at slow_cold, where the chain alone would take 1.5 us to reach 0.6 V.
xcr pd_b sense cap_cmim w=12u l=12u

* discharge once nbias is up
* Half a unit of M1, so it can sink 1.9 to 3.5 uA, at least 12 times the charge current.
xmd sense nbias vss vss sg13_hv_nmos w=120u l=2u ng=12

* injection into nbias while sense is high
* Wide and short to follow sense with the least Vgs during the ramp.
xmi vdd sense nbias vss sg13_hv_nmos w=10u l=0.5u

* pass-gate hold while the bias is off, minimum inverter
* The amplifier has no tail current while the hold is on, so 10 um only has to follow the
* 10 us ramp on the pass gate's 4 to 5 pF and the 17 pF of Cc to the low output, about 4 uA.
xmn hold sense vss vss sg13_hv_nmos w=1u l=1u
xmp hold sense vdd vdd sg13_hv_pmos w=1u l=1u
xmh gate hold vdd vdd sg13_hv_pmos w=10u l=0.45u

* power-down
* The chain is cut at its top. It carries 0.25 uA at most, a few millivolts across the
* smallest device. L is 0.45 um, as in the rest of the gate logic, so the gates line up in the layout.
xmcut top pd_h vdd vdd sg13_hv_pmos w=1u l=0.45u
* Only leakage acts on sense while pd. The smallest device is off before pd_b kicks sense,
* because the level shifter lowers pd_h before it raises pd_b.
xmsd sense pd_h vss vss sg13_hv_nmos w=1u l=0.45u
* The pass gate to vdd, as wide as the hold: it takes the gate and Cc (about 24 pF) from the
* running level to within 30 mV of vdd 0.1 us after pd at slow_cold.
xmgp gate pd_b vdd vdd sg13_hv_pmos w=10u l=0.45u

* ok_h: hold released, pd low and nbias up
* While pd, sense is low and the hold high, so a gate of hold and pd_b alone pulsed ok_h for a
* few nanoseconds as pd_b rose ahead of the kick. With nbias in the stack, okn stays up until the
* bias runs, and at L 4 um the bias current itself discharges okn: bias_ok rises 0.38 to 0.51 us
* after the bias has settled within 10% at the three corners (0.24 us at ff, 110 C and 1.62 V),
* and 0.307 us or more before the output settles (wakeup, code 3).
xmkn1 okn hold mid vss sg13_hv_nmos w=1u l=0.45u
xmkn2 mid pd_b low vss sg13_hv_nmos w=1u l=0.45u
xmkn3 low nbias vss vss sg13_hv_nmos w=1u l=4u
xmkp1 okn hold vdd vdd sg13_hv_pmos w=1u l=0.45u
xmkp2 okn pd_b vdd vdd sg13_hv_pmos w=1u l=0.45u
xmon ok_h okn vss vss sg13_hv_nmos w=1u l=0.45u
xmop ok_h okn vdd vdd sg13_hv_pmos w=1u l=0.45u

.ends bias_startup
