* Level shifters between the logic supply dvdd and vdd: pd and shed0..2 up, bias_ok down
* Each up-shifted output rests inactive (true low, complement high) while dvdd is absent.
.subckt level_shift vdd vss dvdd pd shed0 shed1 shed2 ok_h pd_h pd_b shed0_h shed0_b shed1_h
+ shed1_b shed2_h shed2_b bias_ok

* detector of dvdd absent: absent is high while dvdd cannot turn mdn on
* first cut: the chain's current while dvdd is up is what the channel budget pays for
xmdn sensed dvdd vss vss sg13_hv_nmos w=1u l=1u
xmdp1 d1 vss vdd vdd sg13_hv_pmos w=0.4u l=10u
xmdp2 d2 vss d1 vdd sg13_hv_pmos w=0.4u l=10u
xmdp3 d3 vss d2 vdd sg13_hv_pmos w=0.4u l=10u
xmdp4 sensed vss d3 vdd sg13_hv_pmos w=0.4u l=10u
xmsn absent_b sensed vss vss sg13_hv_nmos w=1u l=0.45u
xmsp absent_b sensed vdd vdd sg13_hv_pmos w=1u l=0.4u
xman absent absent_b vss vss sg13_hv_nmos w=1u l=0.45u
xmap absent absent_b vdd vdd sg13_hv_pmos w=1u l=0.4u

* pd channel: input inverter on dvdd, cross-coupled pair on vdd, weak defaults on absent
xpin pd_i pd vss vss sg13_hv_nmos w=1u l=0.45u
xpip pd_i pd dvdd dvdd sg13_hv_pmos w=2u l=0.4u
xpn1 pd_b pd vss vss sg13_hv_nmos w=4u l=0.45u
xpn2 pd_h pd_i vss vss sg13_hv_nmos w=4u l=0.45u
xpp1 pd_b pd_h vdd vdd sg13_hv_pmos w=1u l=0.4u
xpp2 pd_h pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
xpdn pd_h absent vss vss sg13_hv_nmos w=0.3u l=10u
xpdp pd_b absent_b vdd vdd sg13_hv_pmos w=0.3u l=10u

* shed0 channel
xain shed0_i shed0 vss vss sg13_hv_nmos w=1u l=0.45u
xaip shed0_i shed0 dvdd dvdd sg13_hv_pmos w=2u l=0.4u
xan1 shed0_b shed0 vss vss sg13_hv_nmos w=4u l=0.45u
xan2 shed0_h shed0_i vss vss sg13_hv_nmos w=4u l=0.45u
xap1 shed0_b shed0_h vdd vdd sg13_hv_pmos w=1u l=0.4u
xap2 shed0_h shed0_b vdd vdd sg13_hv_pmos w=1u l=0.4u
xadn shed0_h absent vss vss sg13_hv_nmos w=0.3u l=10u
xadp shed0_b absent_b vdd vdd sg13_hv_pmos w=0.3u l=10u

* shed1 channel
xbin shed1_i shed1 vss vss sg13_hv_nmos w=1u l=0.45u
xbip shed1_i shed1 dvdd dvdd sg13_hv_pmos w=2u l=0.4u
xbn1 shed1_b shed1 vss vss sg13_hv_nmos w=4u l=0.45u
xbn2 shed1_h shed1_i vss vss sg13_hv_nmos w=4u l=0.45u
xbp1 shed1_b shed1_h vdd vdd sg13_hv_pmos w=1u l=0.4u
xbp2 shed1_h shed1_b vdd vdd sg13_hv_pmos w=1u l=0.4u
xbdn shed1_h absent vss vss sg13_hv_nmos w=0.3u l=10u
xbdp shed1_b absent_b vdd vdd sg13_hv_pmos w=0.3u l=10u

* shed2 channel
xcin shed2_i shed2 vss vss sg13_hv_nmos w=1u l=0.45u
xcip shed2_i shed2 dvdd dvdd sg13_hv_pmos w=2u l=0.4u
xcn1 shed2_b shed2 vss vss sg13_hv_nmos w=4u l=0.45u
xcn2 shed2_h shed2_i vss vss sg13_hv_nmos w=4u l=0.45u
xcp1 shed2_b shed2_h vdd vdd sg13_hv_pmos w=1u l=0.4u
xcp2 shed2_h shed2_b vdd vdd sg13_hv_pmos w=1u l=0.4u
xcdn shed2_h absent vss vss sg13_hv_nmos w=0.3u l=10u
xcdp shed2_b absent_b vdd vdd sg13_hv_pmos w=0.3u l=10u

* bias_ok down to dvdd: two inverters on dvdd; a vdd-level gate only turns their PMOS harder off
xkn1 ok_b ok_h vss vss sg13_hv_nmos w=1u l=0.45u
xkp1 ok_b ok_h dvdd dvdd sg13_hv_pmos w=2u l=0.4u
xkn2 bias_ok ok_b vss vss sg13_hv_nmos w=1u l=0.45u
xkp2 bias_ok ok_b dvdd dvdd sg13_hv_pmos w=2u l=0.4u

.ends level_shift
