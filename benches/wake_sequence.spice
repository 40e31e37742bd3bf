* Wake-up sequence of the control logic, shared by the wakeup and rewake decks
* The deck sets wake (pd falling) and code, and drives first0..2: the shed levels held before
* the wake-up, 0 V where the regulator starts at code 3.

* Wake count of the control logic, in 50 MHz cycles counted from bias_ok rising: 3 us, the
* slowest code-3 wake-up from bias_ok to an output within 2% (1.79 us at slow_cold and 10 mA on
* the drawn blocks, and at its crossing with dvdd at 1.32 V) with 1.2 us of margin. The logic's
* WAKE_CYCLES is taken from here.
.param wake_cycles=150 cycle=20n

* count: 1 V a microsecond while bias_ok is high after pd falls, cleared within nanoseconds
* whenever bias_ok drops, as the logic restarts its count
ccount count 0 1p
bcount 0 count i = u(v(bias_ok) - {dvdd / 2}) * u(time - {wake}) * 1u
+ - (1 - u(v(bias_ok) - {dvdd / 2})) * v(count) / 1k

* code 3 until the count ends, then one step down a microsecond to the row's code; each step is
* a 1 ns edge of the count
.param count_end={1e6 * wake_cycles * cycle}
.param level0={code < 3 ? dvdd : 0} level1={code < 2 ? dvdd : 0} level2={code < 1 ? dvdd : 0}
bshed0 shed0_drive 0 v = max(v(first0), {level0} * min(max((v(count) - {count_end}) / 1m, 0), 1))
bshed1 shed1_drive 0 v = max(v(first1), {level1} * min(max((v(count) - {count_end + 1}) / 1m, 0), 1))
bshed2 shed2_drive 0 v = max(v(first2), {level2} * min(max((v(count) - {count_end + 2}) / 1m, 0), 1))
rshed0 shed0_drive shed0 1k
rshed1 shed1_drive shed1 1k
rshed2 shed2_drive shed2 1k
