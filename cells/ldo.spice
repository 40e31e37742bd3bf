* Capless 1.2 V LDO, top level
* Controls are active high at dvdd level; all low, or dvdd at 0 V, is code 3 and on.
.subckt ldo vdd vout vsense vref vss dvdd pd shed0 shed1 shed2 bias_ok
xshift vdd vss dvdd pd shed0 shed1 shed2 ok_h pd_h pd_b shed0_h shed0_b shed1_h shed1_b
+ shed2_h shed2_b bias_ok level_shift
xbias vdd vss nbias pbias pd_h pd_b ptat_bias
xstart vdd vss nbias gate pd_h pd_b ok_h bias_startup
xamp vdd vss vsense vref gate nbias shed0_b shed1_b shed2_b error_amp
xpass vdd vss gate vout pass_stage
.ends ldo
