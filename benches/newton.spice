* Newton from nodesets at the running LDO's main nodes (values in newton_start.spice)
* The model bench includes this file outside the sign-off, where $ROOT is unknown, so the
* file beside it is named relative to it.
.include newton_start.spice
.nodeset v(xdut.nbias)={start_nbias} v(xdut.pbias)={start_pbias} v(xdut.xbias.source)={start_source}
+ v(xdut.xamp.tail)={start_tail} v(xdut.xamp.mirror)={start_mirror} v(xdut.gate)={start_gate}
+ v(vout)={start_vout} v(xdut.xstart.sense)={start_sense} v(xdut.xstart.hold)={start_hold}
+ v(xdut.xstart.c1)={start_c1} v(xdut.xstart.c2)={start_c2} v(xdut.xstart.c3)={start_c3}
