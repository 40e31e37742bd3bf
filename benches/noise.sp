* noise: output noise density at 100 kHz and 5 mA, an estimate from .noise
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 ldo

.include $ROOT/benches/operating_point.spice

.control
alter @vrefsource[acmag] = 1
noise v(vout) vrefsource lin 1 100k 100k 1
setplot noise1
let density_nv = 1e9 * onoise_spectrum
echo "density_nv = $&density_nv"
.endc
.end
