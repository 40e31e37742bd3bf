* Newton start of the running LDO: the nodeset values and the switches that stop a failed Newton
* newton.spice names the nets of the hierarchical netlists, newton_top.spice those of the flat
* top; both take their values from here.
* Each value lies at the slow, cold end of the state settled after the input ramp, at most 0.27 V
* from it at any corner from -20 to 110 C and 1 to 10 mA. Values from the middle of that range
* start about 0.1 V on the hot side at slow_cold and -20 C, and Newton diverged there. With
* nodesets on the top-level nets only, it failed too.
.options itl1=1000 gminsteps=0 srcsteps=0
.param start_nbias=0.6 start_pbias={vdd-0.86} start_source=0.05 start_tail={vref-0.74}
+ start_mirror={vdd-0.7} start_gate={vdd-0.72-25*iload} start_vout={vref} start_sense=0 start_hold={vdd}

* The start-up's charge chain conducts next to nothing with its inner nodes at 0 V, and at
* -20 C the first Newton step from there ends in NaN on every node, so they start near vdd.
.param start_c1={vdd-0.1} start_c2={vdd-0.22} start_c3={vdd-0.4}

.control
* The first three words override noopiter, gminsteps and srcsteps, and a zero step
* deselects the transient op, so a failed Newton stops the run instead of falling back.
optran 1 0 0 0 1u 0
.endc
