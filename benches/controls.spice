* Bench controls: the logic supply and pd and shed0..2 from dvdd-level sources through 1 kOhm,
* as a standard cell's output drives them. A row's at sets code, pd or dvdd.
* code 3: shed 000, 5 tail units; 2: 001, 3 units; 1: 011, 2 units; 0: 111, 1 unit
.param code=3 pd=0
* dvdd_start above zero holds dvdd at 0 V until then and ramps it up in 10 us, for the
* crossing runs with the logic supply arriving after vdd. A behavioural source keeps the
* default free of pwl breakpoints, which stalled newton_guard's uic ramp at 10 ps.
.param dvdd_start=0 dvdd_late={dvdd_start > 0 ? 1 : 0}
bdvdd dvdd_source 0 v = {dvdd} * (1 - {dvdd_late} * (1 - min(max((time - {dvdd_start}) / 10u, 0), 1)))
vdvdd dvdd dvdd_source 0
* a high control follows the logic supply, as a gate's output does
.param pd_level={pd > 0 ? 1 : 0} shed0_level={code < 3 ? 1 : 0} shed1_level={code < 2 ? 1 : 0}
+ shed2_level={code < 1 ? 1 : 0}
bpd pd_drive 0 v = v(dvdd) * pd_level
rpd pd_drive pd 1k
bshed0 shed0_drive 0 v = v(dvdd) * shed0_level
rshed0 shed0_drive shed0 1k
bshed1 shed1_drive 0 v = v(dvdd) * shed1_level
rshed1 shed1_drive shed1 1k
bshed2 shed2_drive 0 v = v(dvdd) * shed2_level
rshed2 shed2_drive shed2 1k
