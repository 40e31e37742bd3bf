* Newton from nodesets at the running LDO's main nodes, on the flat extraction of the top cell
* Flattened, xbias/source becomes xbias_source, and the rc extraction keeps that bare name on
* one piece of each net, which the nodeset reaches. Values in newton_start.spice.
.include newton_start.spice
.nodeset v(xdut.nbias)={start_nbias} v(xdut.pbias)={start_pbias} v(xdut.xbias_source)={start_source}
+ v(xdut.xamp_tail)={start_tail} v(xdut.xamp_mirror)={start_mirror} v(xdut.gate)={start_gate}
+ v(vout)={start_vout} v(xdut.xstart_sense)={start_sense} v(xdut.xstart_hold)={start_hold}
+ v(xdut.xstart_c1)={start_c1} v(xdut.xstart_c2)={start_c2} v(xdut.xstart_c3)={start_c3}
