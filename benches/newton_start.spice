* Newton start of the running LDO: the nodeset values and the switches that stop a failed Newton
* newton.spice names the nets of the hierarchical netlists, newton_top.spice those of the flat
* top; both take their values from here.
* Each value lies at the slow, cold end of the state settled after the input ramp, at most 0.27 V
* from it at any corner from -20 to 110 C and 1 to 10 mA. Values from the middle of that range
* start about 0.1 V on the hot side at slow_cold and -20 C, and Newton diverged there. With
* nodesets on the top-level nets only, it failed too.
.options itl1=1000 gminsteps=0 srcsteps=0

* tail units in the code
* With m of the five units on, the weak-inversion pair carries 5/m times less current. Its sources
* then rise by UT ln(5/m), 23 mV at -20 C (the cold end, as for every value here) and 37 mV at
* code 0; the mirror's gate-driven Vsg falls by n UT ln(5/m), with n near 1.6, 60 mV at code 0.
.param start_units={code < 1 ? 1 : (code < 2 ? 2 : (code < 3 ? 3 : 5))}
.param start_pair_shift={0.023*ln(5/start_units)} start_mirror_shift={0.037*ln(5/start_units)}

.param start_nbias=0.6 start_pbias={vdd-0.86} start_source=0.05 start_tail={vref-0.74+start_pair_shift}
+ start_mirror={vdd-0.7+start_mirror_shift} start_gate={vdd-0.72-25*iload} start_vout={vref} start_sense=0 start_hold={vdd}

* The start-up's charge chain conducts next to nothing with its inner nodes at 0 V, and at
* -20 C the first Newton step from there ends in NaN on every node, so they start near vdd.
.param start_c1={vdd-0.1} start_c2={vdd-0.22} start_c3={vdd-0.4}

* switched tail groups: on, a few millivolts under the tail; off, pulled to vss by their own units
.param start_tail0={code > 2 ? start_tail : 0} start_tail1={code > 1 ? start_tail : 0}
+ start_tail2={code > 0 ? start_tail : 0}

* level shifter and the start-up's logic, at the rails that pd and the code select
* With dvdd absent every control reads low.
.param start_logic={dvdd > 0.5 ? 1 : 0}
.param start_pd={pd > 0 && start_logic > 0 ? 1 : 0}
.param start_shed0={code < 3 && start_logic > 0 ? 1 : 0} start_shed1={code < 2 && start_logic > 0 ? 1 : 0}
+ start_shed2={code < 1 && start_logic > 0 ? 1 : 0}
.param start_pd_h={start_pd*vdd} start_pd_b={(1-start_pd)*vdd}
.param start_shed0_h={start_shed0*vdd} start_shed0_b={(1-start_shed0)*vdd}
+ start_shed1_h={start_shed1*vdd} start_shed1_b={(1-start_shed1)*vdd}
+ start_shed2_h={start_shed2*vdd} start_shed2_b={(1-start_shed2)*vdd}
.param start_absent={(1-start_logic)*vdd} start_absent_b={start_logic*vdd}
.param start_ok_h={(1-start_pd)*vdd} start_okn={start_pd*vdd} start_mid=0 start_low=0 start_top={vdd}
.param start_pd_i={(1-start_pd)*dvdd} start_shed0_i={(1-start_shed0)*dvdd} start_shed1_i={(1-start_shed1)*dvdd}
+ start_shed2_i={(1-start_shed2)*dvdd} start_ok_b={start_pd*dvdd} start_bias_ok={(1-start_pd)*dvdd}

* With dvdd up, the detector chain's gates sit at dvdd and the bottom device takes nearly all
* of vdd, so the inner nodes start within 70 mV of vdd. The start-up chain's values for them
* made Newton diverge at tt, code 2, 5 mA, 100 and 110 C on the extracted cells.
.param start_sensed={(1-start_logic)*vdd} start_d1={vdd-0.02} start_d2={vdd-0.04} start_d3={vdd-0.07}

.control
* The first three words override noopiter, gminsteps and srcsteps, and a zero step
* deselects the transient op, so a failed Newton stops the run instead of falling back.
optran 1 0 0 0 1u 0
.endc
