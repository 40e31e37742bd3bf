* Newton from nodesets at the running LDO's main nodes, on the flat extraction of the top cell
* The same values as newton.spice. Flattened, xbias/source becomes xbias_source, and the rc
* extraction keeps that bare name on one piece of each net, which the nodeset reaches.
* Each value lies at the slow, cold end of the state settled after the input ramp, at most 0.27 V
* from it at any corner from -20 to 110 C and 1 to 10 mA. Values from the middle of that range
* start about 0.1 V on the hot side at slow_cold and -20 C, and Newton diverged there. With
* nodesets on the top-level nets only, it failed too.
.options itl1=1000 gminsteps=0 srcsteps=0
.nodeset v(xdut.nbias)=0.6 v(xdut.pbias)={vdd-0.86} v(xdut.xbias_source)=0.05
+ v(xdut.xamp_tail)={vref-0.74} v(xdut.xamp_mirror)={vdd-0.7} v(xdut.gate)={vdd-0.72-25*iload}
+ v(vout)={vref} v(xdut.xstart_sense)=0 v(xdut.xstart_hold)={vdd}

* The start-up's charge chain conducts next to nothing with its inner nodes at 0 V, and at
* -20 C the first Newton step from there ends in NaN on every node, so they start near vdd.
.nodeset v(xdut.xstart_c1)={vdd-0.1} v(xdut.xstart_c2)={vdd-0.22} v(xdut.xstart_c3)={vdd-0.4}

.control
* The first three words override noopiter, gminsteps and srcsteps, and a zero step
* deselects the transient op, so a failed Newton stops the run instead of falling back.
optran 1 0 0 0 1u 0
.endc
