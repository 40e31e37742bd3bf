* Capless 1.2 V LDO, top level
.subckt ldo vdd vout vsense vref vss
xbias vdd vss nbias pbias ptat_bias
xstart vdd vss nbias gate bias_startup
xamp vdd vss vsense vref gate nbias error_amp
xpass vdd vss gate vout pass_stage
.ends ldo
