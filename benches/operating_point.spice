* Operating point of the running LDO for the small-signal and DC benches
* The model bench includes this file outside the sign-off, where $ROOT is unknown, so the
* files beside it are named relative to it.
.include newton.spice

.control
op
if $sim_status <> 0
  echo "no Newton operating point from the nodesets"
  quit 1
end
let bias_source = v(xdut.xbias.source)
let sense = v(xdut.xstart.sense)
let vout_offset = v(vout) - v(vref)
.endc

.include running_state.spice
