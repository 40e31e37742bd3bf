* Level shifters between the logic supply dvdd and vdd: pd and shed0..2 up, bias_ok down
* Each up-shifted output rests inactive (true low, complement high) while dvdd is absent.
.subckt level_shift vdd vss dvdd pd shed0 shed1 shed2 ok_h pd_h pd_b shed0_h shed0_b shed1_h
+ shed1_b shed2_h shed2_b bias_ok

* detector of dvdd absent: absent is high while dvdd cannot turn mdn on
* The chain's gates sit on dvdd, so with dvdd up its top device sees only vdd - dvdd (0.54 to
* 0.66 V at the corners, 0.9 V at the widest crossing) and the stack passes 21 nA at most. With dvdd
* at 0 V it is the start-up's 0.14 to 0.25 uA chain, which lifts sensed in tens of ns.
* mdn wins while dvdd is above 0.42 to 0.65 V, well under the logic's lowest 1.08 V.
xmdn sensed dvdd vss vss sg13_hv_nmos w=1u l=1u
xmdp1 d1 dvdd vdd vdd sg13_hv_pmos w=0.4u l=10u
xmdp2 d2 dvdd d1 vdd sg13_hv_pmos w=0.4u l=10u
xmdp3 d3 dvdd d2 vdd sg13_hv_pmos w=0.4u l=10u
xmdp4 sensed dvdd d3 vdd sg13_hv_pmos w=0.4u l=10u

* two minimum inverters: absent_b drives the four PMOS defaults, absent the four NMOS defaults
* Their 12 um2 of long gates a side take a few ns, and dvdd takes microseconds to fall.
xmsn absent_b sensed vss vss sg13_hv_nmos w=1u l=0.45u
xmsp absent_b sensed vdd vdd sg13_hv_pmos w=1u l=0.4u
xman absent absent_b vss vss sg13_hv_nmos w=1u l=0.45u
xmap absent absent_b vdd vdd sg13_hv_pmos w=1u l=0.4u

* pd channel: input inverter on dvdd, cross-coupled pair on vdd, weak defaults on absent
* pd_b carries about 0.3 pF (the start-up's ramp capacitor and two gates), so its side is twice
* the others: p1 at 2 um charges it in 6 ns at slow_cold (12 ns at 1 um), and n1 at 8 um keeps
* the 4:1 ratio that lets a 1.08 V gate pull down a PMOS at 1.98 V.
* The input inverter only drives n2's 4 um gate: 1 um NMOS, 2 um PMOS.
xpin pd_i pd vss vss sg13_hv_nmos w=1u l=0.45u
xpip pd_i pd dvdd dvdd sg13_hv_pmos w=2u l=0.4u
xpn1 pd_b pd vss vss sg13_hv_nmos w=8u l=0.45u
xpn2 pd_h pd_i vss vss sg13_hv_nmos w=4u l=0.45u
xpp1 pd_b pd_h vdd vdd sg13_hv_pmos w=2u l=0.4u
xpp2 pd_h pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
* Defaults of the least width and the longest channel. With dvdd absent neither NMOS of the pair
* conducts, so they only have to beat leakage, and they load the outputs with junctions alone.
xpdn pd_h absent vss vss sg13_hv_nmos w=0.3u l=10u
xpdp pd_b absent_b vdd vdd sg13_hv_pmos w=0.3u l=10u

* shed0 channel
* 50 fF a side, the 4:1 ratio as in pd's pd_h side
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
* With vdd absent ok_h sits at vss, so bias_ok is low. bias_ok drives one logic input.
xkn1 ok_b ok_h vss vss sg13_hv_nmos w=1u l=0.45u
xkp1 ok_b ok_h dvdd dvdd sg13_hv_pmos w=2u l=0.4u
xkn2 bias_ok ok_b vss vss sg13_hv_nmos w=1u l=0.45u
xkp2 bias_ok ok_b dvdd dvdd sg13_hv_pmos w=2u l=0.4u

.ends level_shift
