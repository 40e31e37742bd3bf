* Check of the converged state
* Reads bias_source, sense and vout_offset, one value for each operating point taken.
.control
* 13.1 kOhm is the bias string's highest resistance (wcs sheet at 110 C), so this current
* never reads above the real one.
let bias_least_ua = 1e6 * vecmin(bias_source) / 13.1k
let sense_most = vecmax(sense)
let vout_offset_most = vecmax(abs(vout_offset))

if bias_least_ua lt 1
  echo "operating point with only $&bias_least_ua uA in the bias branch"
  quit 1
end
if sense_most gt 0.2
  echo "operating point with the start-up still injecting, sense at $&sense_most V"
  quit 1
end
* The window is wide on purpose: a dead or held-off output is about 1.2 V away, and a
* narrow one would tighten output_error unseen.
if vout_offset_most gt 0.1
  echo "operating point with vout $&vout_offset_most V away from vref"
  quit 1
end
.endc
