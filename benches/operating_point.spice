* Operating point of the running LDO for the small-signal benches
* The bias has a zero-current solution, so a bare .op may land there. We run the
* input ramp first and pin the top-level nets to where the transient ended.
.param start_nbias=0 start_pbias=0 start_gate=0 start_vout=0
.nodeset v(xdut.nbias)={start_nbias} v(xdut.pbias)={start_pbias}
.nodeset v(xdut.gate)={start_gate} v(vout)={start_vout}

.control
save vout xdut.nbias xdut.pbias xdut.gate
tran 20n 30u
let settled_nbias = v(xdut.nbias)[length(vout) - 1]
let settled_pbias = v(xdut.pbias)[length(vout) - 1]
let settled_gate = v(xdut.gate)[length(vout) - 1]
let settled_vout = vout[length(vout) - 1]
alterparam start_nbias = $&settled_nbias
alterparam start_pbias = $&settled_pbias
alterparam start_gate = $&settled_gate
alterparam start_vout = $&settled_vout
reset
op

* the small-signal point must be the one the transient settled to
let drift_mv = 1e3 * (abs(v(xdut.nbias) - tran1.settled_nbias) + abs(v(xdut.gate) - tran1.settled_gate) + abs(vout - tran1.settled_vout))
echo "op_drift_mv = $&drift_mv"
if drift_mv > 2
  echo "operating point differs from the settled transient by more than 2 mV"
  quit 1
end
.endc
