* Bench controls: the logic supply and pd and shed0..2 from dvdd-level sources through 1 kOhm,
* as a standard cell's output drives them. A row's at sets code, pd or dvdd.
* code 3: shed 000, 5 tail units; 2: 001, 3 units; 1: 011, 2 units; 0: 111, 1 unit
.param code=3 pd=0
vdvdd dvdd 0 dc {dvdd}
vpd pd_drive 0 dc {pd > 0 ? dvdd : 0}
rpd pd_drive pd 1k
vshed0 shed0_drive 0 dc {code < 3 ? dvdd : 0}
rshed0 shed0_drive shed0 1k
vshed1 shed1_drive 0 dc {code < 2 ? dvdd : 0}
rshed1 shed1_drive shed1 1k
vshed2 shed2_drive 0 dc {code < 1 ? dvdd : 0}
rshed2 shed2_drive shed2 1k
