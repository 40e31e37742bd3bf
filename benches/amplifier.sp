* amplifier: error_amp alone at its 25 uA tail, output held where the mirror balances; drop across its tail switches
.param iload=5m

vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* tail bias: 5 uA into one M1 unit, so the five tail units carry 25 uA
ibias vdd nbias 5u
xdiode nbias nbias 0 0 sg13_hv_nmos w=240u l=2u ng=24

vtailmeter amp_vss 0 0
* code 3: every tail group on
xamp vdd amp_vss inp vref out nbias vdd vdd vdd error_amp
vinput inp vref dc 0 ac 0
vhold out 0 dc 0.9 ac 0

.control
* output first held at 0.9 V, then at the mirror's own level, where both sides balance
op
let balanced = v(xamp.mirror)
alter @vhold[dc] = $&balanced
op
let tail_ua = 1e6 * i(vtailmeter)
let out_v = v(out)
set held = $curplot

* transconductance, ac on the positive input
alter @vinput[acmag] = 1
ac dec 10 1k 10k
let gm = abs(i(vhold)[0])
set driven = $curplot

* output conductance, ac on the held output
alter @vinput[acmag] = 0
alter @vhold[acmag] = 1
ac dec 10 1k 10k
let gout = abs(i(vhold)[0])

let gm_us = 1e6 * {$driven}.gm
let gout_us = 1e6 * gout
let gain_db = 20 * log10({$driven}.gm / gout)
let tail_ua = {$held}.tail_ua
let out_v = {$held}.out_v
print gm_us gout_us gain_db tail_ua out_v

* tail switches at 8 uA a unit, the bias branch's upper limit, output rebalanced
alter @ibias[dc] = 8u
op
let balanced = v(xamp.mirror)
alter @vhold[dc] = $&balanced
op
let drop0_mv = 1e3 * (v(xamp.tail) - v(xamp.tail0))
let drop1_mv = 1e3 * (v(xamp.tail) - v(xamp.tail1))
let drop2_mv = 1e3 * (v(xamp.tail) - v(xamp.tail2))
let drops = vector(3)
let drops[0] = drop0_mv
let drops[1] = drop1_mv
let drops[2] = drop2_mv
let switch_drop_mv = vecmax(drops)
let high_tail_ua = 1e6 * i(vtailmeter)
print drop0_mv drop1_mv drop2_mv switch_drop_mv high_tail_ua
* The drops must come from the 8 uA point: five units at 8 uA carry about 40 uA (39.1 to 40.5 uA
* at the three corners). A failed op would leave the 5 uA point's vectors in place.
if high_tail_ua lt 36 or high_tail_ua gt 44
  echo "tail at $&high_tail_ua uA, not the 40 uA of five units at 8 uA"
  quit 1
end
.endc
.end
