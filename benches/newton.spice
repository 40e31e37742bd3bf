* Newton from nodesets at the running LDO's main nodes (values in newton_start.spice)
* The model bench includes this file outside the sign-off, where $ROOT is unknown, so the
* file beside it is named relative to it.
.include newton_start.spice
.nodeset v(xdut.nbias)={start_nbias} v(xdut.pbias)={start_pbias} v(xdut.xbias.source)={start_source}
+ v(xdut.xamp.tail)={start_tail} v(xdut.xamp.mirror)={start_mirror} v(xdut.gate)={start_gate}
+ v(vout)={start_vout} v(xdut.xstart.sense)={start_sense} v(xdut.xstart.hold)={start_hold}
+ v(xdut.xstart.c1)={start_c1} v(xdut.xstart.c2)={start_c2} v(xdut.xstart.c3)={start_c3}

* tail groups and the control nets
.nodeset v(xdut.xamp.tail0)={start_tail0} v(xdut.xamp.tail1)={start_tail1} v(xdut.xamp.tail2)={start_tail2}
+ v(xdut.pd_h)={start_pd_h} v(xdut.pd_b)={start_pd_b} v(xdut.shed0_h)={start_shed0_h}
+ v(xdut.shed0_b)={start_shed0_b} v(xdut.shed1_h)={start_shed1_h} v(xdut.shed1_b)={start_shed1_b}
+ v(xdut.shed2_h)={start_shed2_h} v(xdut.shed2_b)={start_shed2_b} v(xdut.ok_h)={start_ok_h}
+ v(xdut.xshift.absent)={start_absent} v(xdut.xshift.absent_b)={start_absent_b}
+ v(xdut.xstart.top)={start_top} v(xdut.xstart.okn)={start_okn} v(xdut.xstart.mid)={start_mid} v(xdut.xstart.low)={start_low}
+ v(xdut.xshift.sensed)={start_sensed} v(xdut.xshift.d1)={start_d1} v(xdut.xshift.d2)={start_d2}
+ v(xdut.xshift.d3)={start_d3} v(xdut.xshift.pd_i)={start_pd_i} v(xdut.xshift.shed0_i)={start_shed0_i}
+ v(xdut.xshift.shed1_i)={start_shed1_i} v(xdut.xshift.shed2_i)={start_shed2_i}
+ v(xdut.xshift.ok_b)={start_ok_b} v(bias_ok)={start_bias_ok}
