* Operating point of the running LDO for the small-signal benches
* The bias has a zero-current solution and the start-up cell a latch, so Newton iteration
* from zero can land in either. We take ngspice's transient op instead, with every source
* ramped up over 10 us, and check it against a plain transient from the input ramp.
.control
save vout supply xdut.nbias xdut.gate
tran 20n 30u
let last = length(vout) - 1
let settled_nbias = v(xdut.nbias)[last]
let settled_gate = v(xdut.gate)[last]
let settled_vout = vout[last]
let supply_final = v(supply)[last]

* the ramp's time-zero value would hold the input at 0 V through the transient op
alter @vsupply[pwl] = [ 0 $&supply_final 1 $&supply_final ]
optran 0 0 0 20n 30u 10u
op
let drift_mv = 1e3 * (abs(v(xdut.nbias) - tran1.settled_nbias) + abs(v(xdut.gate) - tran1.settled_gate) + abs(vout - tran1.settled_vout))
echo "op_drift_mv = $&drift_mv"
if drift_mv > 2
  echo "operating point differs from the settled transient by more than 2 mV"
  quit 1
end
save all
.endc
