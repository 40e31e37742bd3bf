* Newton from nodesets at the running LDO's main nodes
* Each value lies within 0.15 V of the state settled after the input ramp at every corner,
* from -20 to 110 C and 1 to 10 mA. With nodesets on the top-level nets only, Newton failed.
.options itl1=1000 gminsteps=0 srcsteps=0
.nodeset v(xdut.nbias)=0.52 v(xdut.pbias)={vdd-0.81} v(xdut.xbias.source)=0.062
+ v(xdut.xamp.tail)={vref-0.66} v(xdut.xamp.mirror)={vdd-0.6} v(xdut.gate)={vdd-0.6-25*iload}
+ v(vout)={vref} v(xdut.xstart.sense)=0 v(xdut.xstart.hold)={vdd}

* The start-up's charge chain conducts next to nothing with its inner nodes at 0 V, and at
* -20 C the first Newton step from there ends in NaN on every node, so they start near vdd.
.nodeset v(xdut.xstart.c1)={vdd-0.1} v(xdut.xstart.c2)={vdd-0.22} v(xdut.xstart.c3)={vdd-0.4}

.control
* The first three words override noopiter, gminsteps and srcsteps, and a zero step
* deselects the transient op, so a failed Newton stops the run instead of falling back.
optran 1 0 0 0 1u 0
.endc
