* psrr: supply rejection at 100 kHz and 5 mA
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/controls.spice

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 0.1
xdut vdd vout_pin vout vref 0 dvdd pd shed0 shed1 shed2 bias_ok ldo

.include $ROOT/benches/operating_point.spice

.control
ac lin 1 100k 100k
let psrr_db = db(v(vdd) / v(vout))
echo "psrr_db = $&psrr_db"

* curve for the datasheet
ac dec 20 10 1g
let psrr_db = db(v(vdd) / v(vout))
set wr_singlescale
set wr_vecnames
wrdata psrr.txt psrr_db
.endc
.end
