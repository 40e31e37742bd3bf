* Operating point of the running LDO on the flat extraction of the top cell, with the state check
.include newton_top.spice

.control
op
if $sim_status <> 0
  echo "no Newton operating point from the nodesets"
  quit 1
end
let bias_source = v(xdut.xbias_source)
let sense = v(xdut.xstart_sense)
let vout_offset = v(vout) - v(vref)
.endc

.include running_state.spice
