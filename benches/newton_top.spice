* Newton from nodesets at the running LDO's main nodes, on the flat extraction of the top cell
* Flattened, xbias/source becomes xbias_source, and the rc extraction keeps that bare name on
* one piece of each net, which the nodeset reaches. Values in newton_start.spice.
.include newton_start.spice
.nodeset v(xdut.nbias)={start_nbias} v(xdut.pbias)={start_pbias} v(xdut.xbias_source)={start_source}
+ v(xdut.xamp_tail)={start_tail} v(xdut.xamp_mirror)={start_mirror} v(xdut.gate)={start_gate}
+ v(vout)={start_vout} v(xdut.xstart_sense)={start_sense} v(xdut.xstart_hold)={start_hold}
+ v(xdut.xstart_c1)={start_c1} v(xdut.xstart_c2)={start_c2} v(xdut.xstart_c3)={start_c3}

* tail groups and the control nets
.nodeset v(xdut.xamp_tail0)={start_tail0} v(xdut.xamp_tail1)={start_tail1} v(xdut.xamp_tail2)={start_tail2}
+ v(xdut.pd_h)={start_pd_h} v(xdut.pd_b)={start_pd_b} v(xdut.shed0_h)={start_shed0_h}
+ v(xdut.shed0_b)={start_shed0_b} v(xdut.shed1_h)={start_shed1_h} v(xdut.shed1_b)={start_shed1_b}
+ v(xdut.shed2_h)={start_shed2_h} v(xdut.shed2_b)={start_shed2_b} v(xdut.ok_h)={start_ok_h}
+ v(xdut.xshift_absent)={start_absent} v(xdut.xshift_absent_b)={start_absent_b}
+ v(xdut.xstart_top)={start_top} v(xdut.xstart_okn)={start_okn} v(xdut.xstart_mid)={start_mid}
+ v(xdut.xstart_low)={start_low}
+ v(xdut.xshift_sensed)={start_sensed} v(xdut.xshift_d1)={start_d1} v(xdut.xshift_d2)={start_d2}
+ v(xdut.xshift_d3)={start_d3} v(xdut.xshift_pd_i)={start_pd_i} v(xdut.xshift_shed0_i)={start_shed0_i}
+ v(xdut.xshift_shed1_i)={start_shed1_i} v(xdut.xshift_shed2_i)={start_shed2_i}
+ v(xdut.xshift_ok_b)={start_ok_b} v(bias_ok)={start_bias_ok}
