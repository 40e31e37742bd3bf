* noise: output noise density at 100 kHz and 5 mA, an estimate from .noise
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

.include $ROOT/benches/operating_point.spice

.control
alter @vrefsource[acmag] = 1
noise v(vout) vrefsource lin 1 100k 100k 1
setplot noise1
let density_nv = 1e9 * onoise_spectrum
echo "density_nv = $&density_nv"

* spectrum for the datasheet
* noise leaves its integrated plot current, and the spectrum is the plot made just before it
noise v(vout) vrefsource dec 20 100 10meg
setplot previous
let density_nv = 1e9 * onoise_spectrum
if length(density_nv) <> 101
  echo "no noise spectrum of 101 points"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata noise.txt density_nv
.endc
.end
