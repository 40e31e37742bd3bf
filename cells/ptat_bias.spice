* PTAT beta-multiplier bias
.subckt ptat_bias vdd vss nbias pbias pd_h pd_b

* NMOS diode M1, one unit
* tt table, L 2 um, IC 0.16 at 5 uA: 0.021 uA/um, so 240 um in 10 um fingers.
* L 2 um keeps gm/gds near 320, so the bias current moves by 1.4% over the input range.
xm1 nbias nbias vss vss sg13_hv_nmos w=240u l=2u ng=24

* M2, K = 8 units, bulk on vss
xm2a pbias nbias source vss sg13_hv_nmos w=240u l=2u ng=24
xm2b pbias nbias source vss sg13_hv_nmos w=240u l=2u ng=24
xm2c pbias nbias source vss sg13_hv_nmos w=240u l=2u ng=24
xm2d pbias nbias source vss sg13_hv_nmos w=240u l=2u ng=24
xm2e pbias nbias source vss sg13_hv_nmos w=240u l=2u ng=24
xm2f pbias nbias source vss sg13_hv_nmos w=240u l=2u ng=24
xm2g pbias nbias source vss sg13_hv_nmos w=240u l=2u ng=24
xm2h pbias nbias source vss sg13_hv_nmos w=240u l=2u ng=24

* R, 11.7 kOhm in 4 segments
* I R comes out near 58.5 mV at tt, 9% above (kT/q) ln 8 because M1 sits in moderate
* inversion, so R is trimmed to 44.4 squares for 5.0 uA rather than taken from 54 mV.
xr1 source r1 vss rppd w=1u l=11.1u
xr2 r1 r2 vss rppd w=1u l=11.1u
xr3 r2 r3 vss rppd w=1u l=11.1u
xr4 r3 vss vss rppd w=1u l=11.1u

* PMOS mirror 1:1, diode on M2's side
* tt table, L 2 um, 0.25 uA/um: IC 4.5, Vsg 0.82 V (0.89 V at slow_cold), gm/gds near 1000
xm3 nbias pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2
xm4 pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2

* power-down: both mirror gates to their rails, so no branch and no resistor carries current
* nbias also carries the gates of the tail and of the start-up's discharge device. The smallest
* device takes it below 1 mV 0.21 us after pd at slow_cold, and leaks 30 pA at fast_hot while
* the bias runs.
xmoffn nbias pd_h vss vss sg13_hv_nmos w=1u l=0.45u
* pbias carries only the mirror gates and M2's drains: within 10 mV of vdd 0.1 us after pd
xmoffp pbias pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u

.ends ptat_bias
