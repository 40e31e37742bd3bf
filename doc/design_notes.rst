Design notes
============

How the regulator works
-----------------------

The regulator is a two-stage Miller loop. The error amplifier compares vsense with vref and
drives the gate of a 4000 um PMOS pass device. Cc (17 pF of cap_cmim) from the pass gate to the
output splits the poles, so the gate is the dominant pole and the 200 pF of tile decoupling
sets the second one. The unity-gain frequency is close to gm_ea/Cc.

The amplifier's tail is five units of the bias diode M1, so it carries five times the PTAT
branch current. In the beta multiplier M2 has its bulk on vss, and in weak inversion
I R = (kT/q) ln K. The pair runs in weak inversion too, where gm = I/(n kT/q), so
gm_ea = (m/2) ln K / (n_pair R) and kT/q drops out. What is left moves with the rppd
resistor (170 ppm/K), the MIM capacitor and n_pair. The ugf_temp bench shows the result:
at 5 mA the unity-gain frequency moves from 3.04 to 2.98 MHz between -20 and 110 C at tt,
a ratio of 1.019 (1.016 at slow_cold, 1.026 at fast_hot), from `signoff run --release
signoff/ldo.toml` on 74857ac.

The bias current itself is PTAT and moves with the resistor's corner: 5.0 uA at tt,
3.8 uA at slow_cold and 7.1 uA at fast_hot (bias_startup). I R comes out 8 to 10% above
(kT/q) ln 8, because M1 sits in moderate inversion (IC 0.16 at tt) and because of
channel-length modulation, so R was set from simulation (11.7 kOhm) rather than from 54 mV.

Blocks
------

ptat_bias
   M1 and M2 are units of 240 um at L 2 um (IC 0.16 at 5 uA from the tt table), K = 8
   repeated units, and R is four 11.1 um segments of 1 um rppd. L 2 um keeps the current
   within 1.4% over the input range. The PMOS mirror is 1:1 at L 2 um.

bias_startup
   Four long PMOS in series, gates on vss, charge the sense node with 0.14 to 0.25 uA. A
   216 fF MIM from vdd to sense makes sense follow the input ramp, because the chain alone
   is far too weak to. While sense is high, a source follower injects into nbias and an
   inverter turns on a PMOS that holds the pass gate at vdd, so vout stays low until the
   bias runs. Once nbias is up, half an M1 unit pulls sense to a few millivolts, which ends the
   injection and releases the hold. The cell draws 0.14 to 0.25 uA once running (row
   startup_idle_current of signoff/core.toml).

error_amp
   The pair is 880 um a side at L 2 um, as four units a side, for IC 0.1 at 12.5 uA in the
   tt table. L 2 um is needed for gain: at L 1 um the pair's own output conductance held the
   amplifier near 42 dB. The mirror is 320 um a side at L 1 um, at gm/ID 20 at tt and 15 at
   fast_hot. It is that close to weak inversion to keep vref + Vsg(mirror) - Vgs(pair) low,
   which is what keeps the start-up peak down (next section). A wider mirror would reach
   gm/ID 18 at fast_hot but move its pole from 25 MHz to about 7 MHz (1300 um a side, with
   the node's 1.78 pF at fast_hot, read by current injection in error_amp_op, scaled by width
   and gm at 18 times the 17.9 uA of each side).

pass_stage
   The pass device is L 0.45 um and 4000 um as 400 fingers of 10 um, drawn as eight units of
   50 fingers. At 10 mA, 1.62 V and slow_cold Vsg is 0.966 V, so the gate sits at 0.65 V,
   above the lowest level the amplifier reaches. Cc is eight 37.6 um squares. The worst phase
   margin is 58.6 deg, at fast_hot, 1 mA and 110 C (loop_gain).

Operating points
----------------

The beta multiplier has a zero-current solution and the start-up cell a latched one, so the
small-signal and DC benches (loop_gain, ugf_temp, noise, psrr, dc_error, error_amp_op,
pass_op, dropout, load_regulation, line_regulation, top.toml's decks and the model's block
decks) start Newton iteration from .nodeset values of the main nodes: nbias, pbias, the bias
source, tail, mirror, gate, vout, the start-up's sense and hold, and its charge chain c1 to c3.
The values stand once, in benches/newton_start.spice; benches/newton.spice puts them on the
nets of the hierarchical netlists and benches/newton_top.spice on those of the flat top. itl1 is 1000, gmin and source stepping
are off, and optran with a zero step deselects ngspice's transient operating point, so a
failed Newton stops the deck with an error that names it instead of costing minutes.

Newton from nodesets can still land in a wrong state, so each deck then checks the state it
converged to (benches/running_state.spice). The bias branch must carry at least 1 uA, read as
the voltage on the bias source net over 13.1 kOhm, the string's highest resistance (wcs sheet,
110 C). sense must be below 0.2 V, and vout within 0.1 V of vref. That window is wide on
purpose: a dead or held-off output is 1.2 V away, and a window of a few millivolts would
quietly tighten output_error.

The nodesets sit at the slow, cold end of each node's range (within 0.27 V of the settled
state at every corner, -20 to 110 C and 1 to 10 mA), because values from the middle of the
range diverged at slow_cold and -20 C. The chain nodes start near vdd, since from 0 V its
devices conduct next to nothing and the first Newton step gave NaN on every node at -20 C.

The newton_guard bench keeps the old check as three rows of our own. At each corner, at -20
and 110 C and 1 mA, the Newton operating point and the state 20 us after the input ramp
agree on nbias, gate and vout, each within 2 mV. The worst difference is 0.0026 mV, on
nbias at slow_cold and 110 C. ground_current and every bench about the ramp (function,
load_step, startup, bias_startup) stay transients from the input ramp.

With Newton the benches run 4 to 37 times faster. The times are one run each at tt with
``signoff sim -j 1`` on the same netlist (error_amp and ptat_bias extracted, the other two
blocks still schematic), before and after:

=================================  ============  ============
Bench                              transient op  Newton
=================================  ============  ============
loop_gain, 1 mA, 27 C              50.7 s        3.9 s
ugf_temp, 5 mA, six temperatures   405.0 s       10.8 s
noise, 5 mA                        36.4 s        2.8 s
psrr, 5 mA                         59.0 s        2.7 s
dc_error, 10 mA, 1.62 V            9.7 s         1.8 s
error_amp_op                       213.9 s       26.9 s
pass_op, 10 mA                     63.8 s        2.8 s
=================================  ============  ============

About 19 s of error_amp_op is its 1 ms slope-factor ramp. At fast_hot, 1 mA and 110 C the
phase margin is 57.7012 deg both ways, and a dc_error sample at fast_hot, 10 mA and 1.62 V
gives the same output to 0.005 uV.

Measuring at ports
------------------

Every bench measures at ports and named nets. Magic's netlist of a drawn block renumbers its
devices and splits them one a finger, so a device probe such as @n.x...[gm] would stop the
run. Currents come from 0 V ammeters in the supply feed of a block: the bias branch is half
the current into ptat_bias's vdd, and the tail is the current out of error_amp's vss.
error_amp_op and pass_op carry a second copy of the block beside the regulating LDO, with its
output (or its gate and output) held at the LDO's own voltages, and take gm, output
conductance and the gate capacitances from small ac runs at its ports. The replica amplifier
has a reference source of its own, and its mirror pole and capacitance come from a current
injected into the mirror node. pass_op reads Vsg as v(vdd) - v(gate). The slope factor comes
from a slow gate ramp on one replica finger, as d ln(ID)/dVG. The inner nets that decks read
(the bias source, tail, mirror, sense, hold and c1 to c3) keep their schematic names in the
extracted netlists.

The figures agree with the device probes of the first cut (``signoff sim`` at tt on the
schematic, both trees):

=====================================  ==============  ==============
Figure                                 device probes   ports and nets
=====================================  ==============  ==============
bias branch current                    5.015 uA        5.009 uA
gm_ea                                  342.4 uS        342.1 uS
amplifier gain                         47.94 dB        47.94 dB
tail current                           25.04 uA        25.04 uA
mirror pole                            26.9 MHz        26.2 MHz
slope factor n_pair                    1.339           1.333
pair inversion coefficient             0.057           0.066
gm_p at 10 mA                          69.3 mS         68.3 mS
C1 at 10 mA                            6.43 pF         6.59 pF
second pole at 10 mA                   39.1 MHz        38.7 MHz
=====================================  ==============  ==============

In that table gm_p included the 0.2 Ohm source wire estimate of the first cut, which
degenerated it by 1.4%, and the mirror pole was read at the -3 dB point of the mirror node's
voltage, which the bench's 1 kOhm reference set. Driven by a current the node is 23.3 MHz and
1.73 pF at tt (error_amp_op today). The slope
factor from the ramp reads 0.5% below the one from the model's gm output, and the inversion
coefficient formula turns that into 15%. The bias settling time now follows the bias cell's
own branches (0.08 us at tt) rather than M1, whose current also carried the start-up's
injection (0.21 us).

The noise bench of the first cut also printed the bias resistor's own share of the output
noise, 0.048 nV/rtHz at tt and 5 mA, which showed that the rppd model makes noise. That share
was read through the resistors' instance names, which the extracted core does not keep, so
the bench no longer prints it.

The drawn blocks
----------------

All five blocks are drawn by one script a cell in layout/ (`make layout` runs
layout/draw.py; the row, tap and via helpers are in layout/rows.py), which places the kit's
PCells and draws straight wires between them; the GDS stays in build/gds. Each schematic unit
is one PCell with the schematic's w, l and ng in 10 um fingers. The script draws a contacted
poly bar across each unit's gates, source and drain buses on Metal1 with Metal2 tracks along
the row, and Metal3 across the rows.

==============  ==============================  ====================================================
Cell            Size (extracted devices)        Placement, bottom to top
==============  ==============================  ====================================================
error_amp       309.3 x 72.1 um (384)           tail D T T T T T D; pair D B A A B D under
                                                D A B B A D (A on inp, B on inn), the rows facing,
                                                with the three tail switches in the free corners
                                                beside the lower pair row; mirror D L R R L D in
                                                its own n-well
ptat_bias       192.4 x 72.1 um (244)           M2 M2 M2, M2 M1 M2, M2 M2 M2 with a dummy at each row
                                                end; rppd dummy, four segments, dummy; M3 and M4
                                                between dummies in their own n-well, with the two
                                                power-down devices
pass_stage      268.4 x 102.1 um (416 and       four rows of D P P D (P a 500/0.45 unit of 50
                8 cap_cmim)                     fingers) in one n-well, ntap1 strips between the
                                                rows; Cc as a 2 by 4 array of cap_cmim beside them;
                                                a ptap1 ring on vss round the cell
bias_startup    40.1 x 38.0 um (30 and one      discharge and injection NMOS in one row with the
                cap_cmim)                       inverter's NMOS beside them, the MIM over them;
                                                the four chain PMOS stacked, with the inverter's
                                                PMOS, the hold and the power-down pull-up, in
                                                their own n-well; the power-down and ok_h
                                                devices left of the chain
level_shift     67.7 x 27.6 um (47)             dvdd's n-well and the input inverters at the
                                                bottom, the NMOS and their defaults between ptap1
                                                guard rows, the PMOS, defaults and detector chain
                                                in vdd's n-well at the top; four channel slices
                                                and a fifth with the detector and bias_ok
==============  ==============================  ====================================================

The extracted regulator holds 1,115 MOS (dummies included) against 105 MOS instances in the
schematics, 416 of them in the pass device. pass_stage and bias_startup carry no dummies
beyond the pass rows' ends, because nothing in them is matched.

A dummy is the same PCell with two fingers, every terminal on vss (NMOS) or vdd (PMOS), and
LVS drops it. The ptat_bias array has dummies at the row ends but no dummy rows above and
below, because a ptap1 strip runs between every two NMOS rows and along the top and bottom,
so every row has the same neighbours in y. Those strips hold every part of N+ within 7.5 um
of a tie in both cells (latchup benches of `signoff run signoff/core.toml`). No wide line has
less than its space beside it in either cell (wide_metal benches, which examine 244 wide edges
in error_amp and 224 in ptat_bias, on Metal1 to Metal3; neither cell has metal wider than
10 um or any TopMetal2).

The pair's Metal3 wiring is mirror-symmetric about the cell's centre: inp and inn cross the
rows 100 um either side of it, mirror and out 40 um either side, and the tail at the centre
and 70 um either side. In the extracted netlist inp carries 363 fF and inn 364 fF, of which
42 fF is between them. The mirror node carries 241 fF of wiring and the output 140 fF,
against about 1.5 pF of mirror gates and 3.8 to 4.9 pF of pass gate (C1 of the drawn pass
stage in the model bench at 1 mA and in pass_op at 10 mA). An earlier version of this note
gave 7.5 pF, an estimate from before the stage was drawn, which included 0.5 pF of gate wire.

The pass stage carries 10 mA on wide metal, at 1 mA per um of width or less everywhere, a
conservative figure for aluminium at 110 C that the kit's deck does not check. vdd runs below
the rows and vout above, each a 12 um bus on Metal3, Metal4 and Metal5, and between them six
vdd and six vout Metal3 columns 3 um wide. Each row's vout Metal2 is 9.2 um wide and each vdd
strap 3.6 um, for the 2.5 mA of one row. The gate has a Via1 in every gap between fingers on
its poly bar and a Metal4 strap over each row, joined at the right edge and taken up to
TopMetal1, where it meets the MIM top plates. An rc extraction of the stage (a throwaway
configuration with parasitics = "rc", not committed) put 0.31 Ohm of wiring in the gate at
tt, and about 0.13 Ohm of poly fingers comes on top, so the gate resistance is near 0.45 Ohm.
The same extraction moved Vsg at 10 mA and slow_cold from 0.9658 to 0.9675 V. ntap1 strips
between the rows keep every P+ within about 10 um of a tie. With the upper strips removed the
kit's deck reported 10 LU.a errors, so that rule is live in the drc check.

Every cell passes LU.b (7.5 um at most, 5 um in level_shift) and has no wide-metal violation (core.toml). pass_stage's
vss port is its ptap1 ring, and LVS matches it though no device uses it. bias_startup lost
its pbias port, which no device used, in the schematic and the top alike.

Three kit rules shaped the drawing. Where a ring side meets a tap rail the side stops 0.4 um
short and the two join on Metal1, because two abutted tap PCells put contacts closer than
Cnt.b. Every Via1 sits on a 0.26 um Metal1 pad (V1.c). One ThickGateOx shape covers each
array, because each PCell's own shape breaks TGO.e between units 0.54 to 1.4 um apart, and
the ntap1 rings lie outside it (NW.e). DRC has no error and LVS matches for all five cells in
`signoff run signoff/core.toml`.

The extracted regulator
-----------------------

signoff/ldo.toml gives all five blocks their layout, so every locked row simulates Magic's
extraction of the drawn cells (devices and wiring capacitance, no resistance). ldo.spice holds
no ideal element: the 0.5 Ohm wire estimate from the vout pin to the tile's load point is part
of the bench load (benches/load.spice), and every bench takes vsense at the load point, so the
loop regulates across that wire in every run. The wiring between the blocks is in top.toml's
flat rc extraction (The top cell, below). The decks read the extracted netlists that signoff
writes in build/signoff/ldo/netlists.

Each stage of the drawing was timed before it entered CI. With only error_amp and ptat_bias
extracted (612 MOS), a transient dc_error run took 18.7 s against about 1 s on the
schematic. With the pass stage extracted too (1,028 MOS in three blocks, still on the
transient operating point), one dc_error run took 18 to 20 s against 10 to 12 s with two
blocks, and one function run 61 s against 31 s (``signoff sim -j 1`` at tt, 10 mA and 1.62 V
for dc_error). On Newton
operating points the whole run is shorter than it was with two blocks extracted. The mean
ngspice time per run below is taken from the run folders of the whole run on 8 cores, so it
includes the load of the other runs:

=================  ====  ==============  =================================
Bench              runs  mean per run    operating point
=================  ====  ==============  =================================
function           3     61 s            transient from the ramp
load_step          3     88 s            transient from the ramp
startup            6     64 s            transient from the ramp
bias_startup       3     46 s            transient from the ramp
ground_current     1     19 s            transient from the ramp
newton_guard       6     29 s            Newton and a 30 us ramp
error_amp_op       3     42 s            Newton (19 s of slope ramp)
model              3     26 s            Newton
ugf_temp           3     28 s            Newton, six temperatures
pass_op            1     8 s             Newton
loop_gain          36    6.2 s           Newton
psrr               3     5.4 s           Newton
noise              3     4.1 s           Newton
dc_error           360   2.9 s           Newton
=================  ====  ==============  =================================

The whole ``signoff run --release signoff/ldo.toml`` on 74857ac took 7 min 59 s on 8 cores (rows 358 s, faults
120 s), against 19 min 3 s with two blocks extracted on the transient operating point,
and 32 min 40 s for the release run on 7839150, whose faults alone took 866 s.

Every binding row is met at tt, slow_cold and fast_hot on the four extracted blocks,
output_error with its 30 mismatch samples included. The worst figures, from `signoff run
signoff/ldo.toml` on the schematic before any layout key, `signoff run --release` on 7839150
with the core extracted, and `signoff run --release` on 74857ac with all four blocks
extracted:

===========================  =================================  =========  ==============  ===========
Row                          Worst case (four extracted)        schematic  core extracted  all four
===========================  =================================  =========  ==============  ===========
phase_margin                 fast_hot, 1 mA, 110 C              57.64 deg  57.70 deg       58.64 deg
droop                        slow_cold (fast_hot before)                        32.53 mV   32.58 mV        29.80 mV
recovery                     slow_cold                          1.013 us   1.013 us        1.006 us
output_error                 fast_hot, 10 mA, 1.62 V, 3 sigma   -2.59 mV   -2.23 mV        -2.12 mV
startup_peak                 fast_hot, 1 mA                     1.234 V    1.234 V         1.231 V
startup_settle               slow_cold, 10 mA                   2.22 us    2.30 us         2.10 us
ugf_ratio                    fast_hot, 5 mA                     1.026      1.026           1.026
noise                        fast_hot, 5 mA                     12.38 nV   12.32 nV        12.32 nV
psrr (stretch)               slow_cold, 5 mA                    27.75 dB   27.53 dB        27.80 dB
===========================  =================================  =========  ==============  ===========

The schematic's droop was worst at fast_hot, and with all four blocks extracted it is
worst at slow_cold. Drawing the pass stage took the 0.5 pF and 20 Ohm gate-wire estimate
off the gate, whose capacitance to the supply and substrate fell from 5.4 to 3.9 pF at 1 mA
and tt (model bench), so the gate slews faster through the step and the droop falls by about
3 mV. The phase margin gains about 1 deg for the same reason, because the second pole rises
with a smaller C1. Supply rejection gains 0.3 dB at slow_cold.

The pair's gm (342.1 uS at tt) and the amplifier's gain (47.94 dB in error_amp_op) are the
same on every netlist. The notes on the core extraction said that the mirror pole moved from
26.2 to 27.5 MHz and its node capacitance fell from 1.54 to 1.46 pF, and put the fall down to
junction areas. Both figures were read from the mirror node's voltage with the replica's
inputs on the bench's 1 kOhm reference node, which set the pole. With its own reference and a
current injected into the node, error_amp_op reads 23.3 MHz and 1.73 pF at tt, which includes
the 241 fF of wiring.

The extracted netlist has one device a finger, and each device takes its own mismatch draw,
so the 30 samples of output_error are other draws than the schematic's and its 3-sigma figure
is not expected to repeat exactly.

Gate overlap of the extracted devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes pre_layout=0 on every device it extracts, and the kit's HV model then leaves out
the gate overlap capacitance that a schematic device carries (pre_layout=1 is its default).
``make overlap`` (scripts/overlap.py) runs loop_gain at fast_hot and 110 C at each code's
lightest load, where each code has its worst phase margin (phase_margin and pm_code0 to
pm_code2), on the five extracted blocks twice: as Magic wrote them and with pre_layout=1 on
every device. Its record is doc/overlap.txt, on de6ddca:

=====  ======  ==========  ============  ====================
Code   Load    pre_layout  phase margin  unity-gain frequency
=====  ======  ==========  ============  ====================
3      1 mA    0           58.62 deg     3.475 MHz
3      1 mA    1           56.58 deg     3.337 MHz
2      0.5 mA  0           58.55 deg     2.163 MHz
2      0.5 mA  1           56.62 deg     2.078 MHz
1      0.2 mA  0           51.35 deg     1.379 MHz
1      0.2 mA  1           49.55 deg     1.323 MHz
0      0.1 mA  0           52.67 deg     0.713 MHz
0      0.1 mA  1           50.94 deg     0.685 MHz
=====  ======  ==========  ============  ====================

The design review measured the drawn pass stage at 3.4 pF from gate to source and bulk as
extracted, against 4.9 pF as a schematic. With the overlap back, the gate-drain overlap in
parallel with Cc lowers the unity-gain frequency by 4% (about 0.7 pF beside the 17 pF, read
from that fall), and the larger gate capacitance lowers the second pole, so the margin falls
by 2.0 deg at code 3 and by 1.7 to 1.9 deg at the other codes. The notes above credit the 1 deg that the
margin gained when the pass stage was drawn to the gate-wire estimate leaving. Part of that
gain is this overlap, which the drawn stage's extraction no longer carries. The sign-off rows
keep the extraction as Magic writes it; the datasheet quotes the lower figures as the
conservative margins: 56.58 deg at code 3, which lies 11.6 deg above the binding 45 deg, and
49.55 deg at code 1 and 0.2 mA, the lowest of all codes, 4.5 deg above it.

The top cell
------------

``layout/ldo.py`` draws the top cell ldo from the five block GDS, placed as subcells with
straight wires (``doc/ldo_layout.png``). It is 344.3 by 275.1 um, 94,689 um2, of which the
five blocks take 66,936 um2. ptat_bias, bias_startup and level_shift sit along the bottom,
error_amp above them and the pass stage on top; level_shift fits right of bias_startup, so
the top kept its size when it came in. bias_startup and the pass stage are mirrored left to right, so
that error_amp's output column, bias_startup's gate port and the pass stage's gate stack lie on
one vertical line. The gate runs up that line on Metal4 and enters the pass stage from below,
away from the vout bus above the rows. nbias runs on Metal4 from ptat_bias's column to the
tail gates of error_amp and the discharge gate of bias_startup. vsense and vref each run on
their own Metal4 line from a pin at the left or right edge to error_amp's inp or inn, and
vsense is joined to vout nowhere in the cell. vss is a TopMetal1 trunk down the left edge
with a Metal2 bar to each block's strap or ring. vdd enters at the right edge on TopMetal1,
which lies over the pass stage's vdd bus with a TopVia1 array along it; a TopMetal1 trunk down
the right edge feeds a Metal5 strap over the small blocks. vout leaves on TopMetal1 from the
pass stage's output bus to the top edge, where its pin spans 94 um. Each port is labelled on
its pin shape in the schematic's order: vdd, vout, vsense, vref, vss, dvdd, pd, shed0,
shed1, shed2, bias_ok. The six release-2 pins sit on the bottom edge, dvdd on Metal2 and the
controls and bias_ok on Metal3. pd_h, pd_b and shed0_b to shed2_b run from level_shift on
Metal5 tracks between the bias row and error_amp (y 79 to 87 um), and ok_h from bias_startup
on its own track at y 50 um. signoff/top.toml lists ldo alone with cells/ldo.spice and the
five block files as its schematic, and DRC has no error and LVS matches the whole top
(``signoff run signoff/top.toml``).

The 10 mA paths
~~~~~~~~~~~~~~~

The kit's Magic technology gives, at its typical corner, 110 mOhm a square for Metal1,
88 mOhm for Metal2 to Metal5 and 18 mOhm for TopMetal1, 9 Ohm for each Via1 to Via4 and
2.2 Ohm for each TopVia1. Counted by hand over the main segments, with the current shared
evenly by the 400 fingers:

=====================================================  ============  ============
Segment                                                vdd           vout
=====================================================  ============  ============
TopMetal1 from the pin to the pass stage's bus         0.046 Ohm     under 0.01 Ohm
bus, TopMetal1 over Metal3 to Metal5, 95 um by 12 um   0.03 Ohm      0.01 Ohm
via stack from TopMetal1 to Metal3, spread evenly      0.02 Ohm      0.02 Ohm
six Metal3 columns 3 um wide                           0.117 Ohm     0.127 Ohm
Via2 arrays, row straps and finger strips              0.015 Ohm     0.01 Ohm
sum                                                    about 0.23    about 0.17
=====================================================  ============  ============

The columns dominate: each is about 70 um long and carries a sixth of the current, which it
hands to the rows along its length. The bench path_resistance of top.toml measures the same on
the run's own rc extraction (scripts/path_resistance.py): it injects 10 mA at the pin node,
draws it evenly from the 400 fingers' source or drain terminals and solves the extracted
resistor network (``signoff run --release signoff/top.toml`` on a37157a). The mean drop over
the current is 0.279 Ohm for vdd (0.285 Ohm to the worst finger) and 0.233 Ohm for vout
(0.282 Ohm), both within the plan's 0.5 Ohm (rows top_vdd_path and top_vout_path). We take the
hand count to be lower mainly because it spreads the current through the via stacks over the
whole bus, where in the extraction it gathers at the six columns. At 10 mA the two paths drop
5.1 mV, which adds to the dropout; the Kelvin sense regulates out the vout path's share.

The top on its flat rc extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

top.toml simulates the flat rc extraction of the whole top: with release 2's cells, 14,017
resistors and 1,118 capacitors of wiring with the 1,115 MOS (lines of the extracted netlist of
``signoff run --release signoff/top.toml`` on b4f1619). Its decks name inner nets flat
(xdut.xbias_source for xdut.xbias.source), and the rc extraction keeps that bare name on one
piece of each net, so benches/newton_top.spice puts the same nodeset values on those names,
and benches/operating_point_top.spice checks the state as on the blocks. Two rows of our own run on it beside the same figures of ldo.toml, which
simulates the four blocks extracted with capacitance alone and no wiring between them:

=======================================  ==========  ==========  ==========
Figure                                   tt          slow_cold   fast_hot
=======================================  ==========  ==========  ==========
droop, 1 to 10 mA, top (top_droop)       28.67 mV    30.12 mV    30.02 mV
droop, four blocks (droop)               28.38 mV    29.80 mV    29.74 mV
output at 10 mA, 1.62 V, top             -1.093 mV   -1.090 mV   -1.228 mV
output at 10 mA, 1.62 V, four blocks     -1.086 mV   -1.083 mV   -1.219 mV
=======================================  ==========  ==========  ==========

The wiring between the blocks adds 0.3 mV of droop at every corner. We put it down to the
resistance of the gate run and of the vdd and vout paths, which the four blocks' extraction
does not carry; no run separated the two. The output moves by 7 to 9 uV. vsense is taken at
the load point, beyond the vout path's 2.3 mV and the bench's 5 mV of wire, and the loop's
gain of more than 70 dB regulates both out; the vdd path's 2.8 mV only takes headroom. The
figures come from ``signoff run --release`` of signoff/top.toml and signoff/ldo.toml on
a37157a (rows top_droop, top_output, droop and output_nominal). With release 2's cells
(b4f1619) top_droop reads 28.70, 30.15 and 30.05 mV against droop's 28.41, 29.82 and 29.76 mV
on the five blocks, and top_output -1.092, -1.090 and -1.228 mV, so the wiring still adds
0.3 mV of droop.

load_step starts from the input ramp and runs 60 us. On the flat top its tt run took 13 min
of ngspice (``signoff sim -j 4``) and gave 28.674 mV of droop, 0.874 us of recovery and
30.538 mV of release overshoot. top_load_step starts from the Newton operating point at
1 mA and runs 12 us, and gave the same three figures to the printed digits in 2.5 min, so
top.toml runs it instead.

Views for integration
~~~~~~~~~~~~~~~~~~~~~

``make lef`` runs Magic on the top's GDS (layout/lef.tcl). layout/port_shapes.py takes the
port order from cells/ldo.spice and checks that each port has one label on metal in the top
cell. The labels sit on pin shapes, which Magic reads as ports, so each takes its index and
its pin is that shape; ``lef write -hide`` puts every other shape under OBS. lef/ldo.lef is the
committed copy, and top.toml's lef check and its rebuilt entry compare it with the layout and
with build/lef/ldo.lef, which ``make test`` builds afresh. cells/ldo.sym is a hand-written
xschem symbol with the eleven pins in the schematic's order; tests/test_ldo_symbol.py checks
the order against the .subckt line and netlists an instance of it with xschem.

The loop model
--------------

model/ldo_model.py is the small-signal loop of the two-stage Miller regulator, written with
python-control. The gate is node 1 and the output node 2::

   gm_ea vin = v1 (g1 + s C1) + (v1 - v2) s Cm
   -gm_p v1  = v2 (gds_p + s C2) + (v2 - v1) s Cm

   T(s) = gm_ea(s) (gm_p - s Cm) / [(g1 + s (C1 + Cm)) (gds_p + s (C2 + Cm)) + s Cm (gm_p - s Cm)]

g1 is the amplifier's output conductance, C1 the pass device's Cgs and Cgb with their wiring
and the amplifier's own output capacitance, and C2 the 200 pF plus the pass device's drain
capacitance. Cm is Cc and Cgd together, because both run from gate to output and the ports
see only their sum. The right-half-plane zero sits at gm_p/Cm. The static load is the
benches' current sink, so it adds no conductance. gm_ea(s) = gm_ea (1 + s/wz)/(1 + s/wp) is
fitted to the amplifier's own transadmittance, as described below. control.margin gives the
unity-gain frequency and the phase margin.

The model bench (model/bench.py, bench ``model`` in signoff/ldo.toml) takes every parameter
from block simulations of the run's own cells, so the core is the extracted one. pass_stage
alone has its gate swept with the output held at vref. At the gate voltage of each load (1,
2, 5 and 10 mA) small ac runs at its ports give gm_p, gds_p, the whole gate capacitance, the
gate-to-output capacitance and the output capacitance. The gate is driven at the port, and
the drawn stage has no resistance in series with it, so the drain capacitance is the
device's own (1.2 to 1.4 pF). error_amp alone, on its own ptat_bias and bias_startup and with
the reference through the regulator benches' 1 kOhm, then has its output held at each of
those gate voltages. Its short-circuit transadmittance from 1 kHz to 30 MHz (23 points) is
fitted with one pole and one zero by weighted least squares (Sanathanan and Koerner, five
rounds), and the same runs give g1, its output capacitance and the tail current. Every block
deck starts from a Newton operating point with the checks of the benches. The bench then
runs the transistor loop gain of benches/loop_gain.sp at 5 mA on the same netlist and prints
the distances as magnitudes.

The slope factor the model prints, n_pair = I_tail/(2 gm_ea UT), is 1.415 at tt. It is the
pair's effective value at its inversion level and source bias, and reads above the 1.33 that
error_amp_op measures on one finger at Vsb = 0.

The droop is a run of the model's own closed loop under the 1 to 10 mA step with 1 us edges
(ldo_model.load_step, a python-control NonlinearIOSystem). The pass current follows a cubic
Hermite curve through the four block points, with -gm_p as its slope, and gds_p and the
capacitances are scheduled with the pass current. The pair's current is
I_tail tanh(gm_ea vin/I_tail), the large-signal law of a weak-inversion pair, and it reaches
the gate through the fitted pole and zero, carried as a third state. The waveform goes
through the same measure functions as load_step.

Model against transistors, from `signoff run --release signoff/ldo.toml` on 74857ac with all
four blocks extracted. The transistor phase margin at 1 mA is loop_gain's at the corner's own
temperature, and the droop, release overshoot and recovery are load_step's, from the same run:

========================================  =============  =============  =============
Figure                                    tt             slow_cold      fast_hot
========================================  =============  =============  =============
unity-gain frequency, 5 mA, model         3.035 MHz      2.449 MHz      3.726 MHz
unity-gain frequency, 5 mA, transistor    3.034 MHz      2.449 MHz      3.722 MHz
ugf_error_pct                             0.05           0.02           0.11
phase margin, 5 mA, model                 77.19 deg      79.56 deg      73.63 deg
phase margin, 5 mA, transistor            76.80 deg      79.21 deg      73.19 deg
pm_error_deg                              0.38           0.35           0.44
phase margin, 1 mA, model                 66.32 deg      71.17 deg      59.12 deg
phase margin, 1 mA, loop_gain             65.88 deg      70.76 deg      58.64 deg
fitted amplifier pole                     27.2 MHz       25.5 MHz       28.2 MHz
fitted amplifier zero                     998 MHz        2790 MHz       599 MHz
droop, model                              27.38 mV       28.81 mV       28.77 mV
droop, load_step                          28.38 mV       29.80 mV       29.74 mV
release overshoot, model                  30.19 mV       33.67 mV       29.36 mV
release overshoot, load_step              30.25 mV       33.67 mV       29.41 mV
recovery, model                           0.79 us        1.00 us        0.65 us
recovery, load_step                       0.84 us        1.01 us        0.68 us
========================================  =============  =============  =============

The unity-gain frequency agrees within 0.11% and the phase margin within 0.44 deg at every
corner. The first model read its phase margin 2.9 to 3.6 deg high (pm_error_deg 3.20, 2.88
and 3.59 on 7839150). It took the amplifier's pole from the -3 dB point of the mirror node's
voltage (30.2 MHz at tt) and put the mirror's zero at twice that frequency, while the
transadmittance that reaches the gate lags more: 6.0 deg at 2.9 MHz at tt, which the fitted
pole of 27.2 MHz and its zero far out reproduce. The fitted zero lies between 0.6 and 2.8 GHz
in the left half-plane at every corner, so over the loop's band the amplifier is one pole.
The fit, the reference's 1 kOhm in the block deck and the drawn pass stage (whose drain
capacitance is now 1.2 to 1.3 pF, with no gate-wire artefact) came in together, and we did
not run them one at a time. With the fit and the 1 kOhm alone, on the earlier netlist with
the pass stage still schematic, the model read 76.21 deg at 5 mA and tt (``signoff sim`` of
model_sweep_ptat at tt), against 76.33 deg from the transistors on that netlist in the
release run on 7839150.

The model's droop is 1.0 mV (3.5%) below load_step's at every corner, against 2.4 to 3.2 mV
before the amplifier's pole entered the droop run. The release overshoot agrees within
0.06 mV and the recovery within 0.05 us. The linear bound S (Cc + Cgd + C1)/(gm_ea gm_p) at
1 mA and tt gives 36 mV (22.1 pF, 342 uS and 15.9 mS from the block decks), above both,
because gm_p rises from 16 to 68 mS along the step.

Three block decks and the transistor loop gain take about 26 s a corner in the whole run,
against about 65 s on the transient operating point.

Temperature and load sweep of the model
---------------------------------------

The loop model carries the sweep that CI has no time for. ``make model-sweep`` runs the model
bench at 12 junction temperatures from -20 to 110 C at the process, supply and passives of tt,
slow_cold and fast_hot, at every load-range code with the PTAT bias and at code 3 with a
fixed 5 uA fed into the bias diode M1 in its place. Each point runs its own block simulations
of the five extracted blocks, at the temperature that ``signoff sim --at temp`` writes into
the header, and builds the model at four loads across the code's range (1, 2, 5 and 10 mA at
code 3). The droop is taken for the steps from the code's lightest load to each heavier one
with 1 us edges into 200 pF. The fixed current gives the same tail at 27 C as the PTAT bias does (24.97
against 25.04 uA at tt), so the two runs differ only in how the tail moves with temperature.
Every row is in ``doc/model_sweep.csv``.

The sweep's two benches (model_sweep_ptat and model_sweep_fixed) sit in signoff/ldo.toml
with no row, so they run on exactly the cells and options of the sign-off. ``signoff run``
leaves out a bench that no row uses and says so in a note, so they never run in CI.

Unless named otherwise, every figure below comes from ``make model-sweep SWEEP_JOBS=5`` on
commit 6aa2395 (``signoff sim signoff/ldo.toml model_sweep_ptat --corner tt,slow_cold,fast_hot
--at code=0,1,2,3 --at temp=-20,-7,6,19,27,32,45,58,71,84,97,110`` and the same for
model_sweep_fixed without the codes, 180 runs, every point passed). The transistor figures come from ``signoff run --release
signoff/ldo.toml`` on 017d022, whose netlist and model are the same.

Bandwidth
~~~~~~~~~

With the PTAT bias the model's unity-gain frequency at 5 mA moves by 2 to 3% over the whole
range, and the transistors' ugf_temp bench gives the same ratios within 0.001. With the fixed
bias it falls by a factor of 1.43:

===========  ==============  ==============  =====================  ==================
Corner       model, PTAT     model, fixed    transistors, PTAT      ugf at 27 C, PTAT
===========  ==============  ==============  =====================  ==================
tt           1.018           1.433           1.019                  3.04 MHz
slow_cold    1.016           1.429           1.016                  2.45 MHz
fast_hot     1.025           1.437           1.026                  3.80 MHz
===========  ==============  ==============  =====================  ==================

The ratio is the largest over the smallest unity-gain frequency at 5 mA between -20 and
110 C. The fixed bias falls short of the 1.51 that 1/T predicts because the pair's slope
factor drops from 1.445 to 1.394 over the range and the fixed tail rises from 24.76 to
25.23 uA (tt), which together take 5% off. With the PTAT bias gm_ea stays within 1.4% at tt
(342.2 uS at -20 C, 337.6 uS at 110 C), while the tail current rises from 21.2 to 31.7 uA.

.. image:: ugf_vs_temp.png

The model agrees with the transistor loop gain at all 36 points of the loop_gain bench (three
corners, four loads, -20, 27 and 110 C). Its unity-gain frequency lies 0 to 0.3% above the
transistors' and its phase margin 0.3 to 0.5 deg above. With the PTAT bias the lowest margin
is at 1 mA and 110 C at every corner. There the model gives 63.9 deg at tt, 67.9 deg at
slow_cold and 59.1 deg at fast_hot, against 63.5, 67.4 and 58.6 deg from loop_gain. With the
fixed bias the lowest margins are 65.1, 67.4 and 62.3 deg, at 1 mA and -20 C, where the fixed
bias runs its highest gm_ea.

Droop
~~~~~

The droop of the 1 to 10 mA step is not flat over temperature, even with the PTAT bias. From
-20 to 110 C it grows steadily, by a factor of about 1.3 with the PTAT bias and 1.65 with the
fixed one:

===========  ==========================  ==========================  ========================
Corner       PTAT, -20 C to 110 C        fixed, -20 C to 110 C       load_step (transistors)
===========  ==========================  ==========================  ========================
tt           24.9 to 32.8 mV             22.7 to 37.6 mV             28.4 mV at 27 C
slow_cold    28.8 to 37.4 mV             24.5 to 40.3 mV             29.8 mV at -20 C
fast_hot     21.5 to 28.8 mV             21.1 to 35.2 mV             29.7 mV at 110 C
===========  ==========================  ==========================  ========================

We put the growth with the PTAT bias down to the pass device rather than the loop. The loop's
bandwidth hardly moves, but the gate must swing further for the same step when the device is
hot. At tt the pass_stage block runs of the sweep put the gate 203 mV apart between 1 and
10 mA at -20 C and 253 mV apart at 110 C, a ratio of 1.25 against 1.32 for the droop. With
the fixed bias the loop slows down as well, so the two effects add.

The model reads 1.0 mV (3.5%) below the load_step bench at the corner's own temperature
(27.4 against 28.4 mV at tt, 28.8 against 29.8 mV at slow_cold, 28.8 against 29.7 mV at
fast_hot). Against load the droop grows a little more slowly than the step height. At tt and
27 C the steps of 1, 4 and 9 mA (to 2, 5 and 10 mA) give 3.9, 13.9 and 27.4 mV.

.. image:: droop_vs_temp.png

The model takes the static load as a current sink with no conductance, as the benches do.
Every point of the sweep ran, and ``make model-sweep`` fails when one does not, after writing
that point into the table as failed with its reason.

Every load-range code
~~~~~~~~~~~~~~~~~~~~~

With fewer tail units the model keeps the flat bandwidth, as the transistors do. At 0.5 mA,
the load that codes 0 to 2 share, the model's unity-gain frequency moves by these factors from
-20 to 110 C, and its lowest phase margin over each code's range is always at the lightest load
and 110 C:

=====  ============================  ===================  ==================================
Code   ugf ratio, tt / slow / fast   ugf at 27 C, tt      lowest phase margin, fast_hot
=====  ============================  ===================  ==================================
2      1.045 / 1.031 / 1.061         1.84 MHz             59.1 deg at 0.5 mA
1      1.036 / 1.025 / 1.049         1.28 MHz             51.9 deg at 0.2 mA
0      1.028 / 1.021 / 1.039         0.67 MHz             53.2 deg at 0.1 mA
=====  ============================  ===================  ==================================

The ratios lie between 1.021 and 1.061, above code 3's 1.016 to 1.025 at 5 mA but far below
the 1.43 of a fixed bias. We have not split the difference into its causes. The transistors'
ugf_ratio_codes row reads 1.021 to 1.062 at the same loads and corners. The droop of a step across each code's range grows with temperature much as at
code 3, from 38.5 to 58.0 mV at code 0 (0.1 to 1 mA, tt), 29.5 to 42.9 mV at code 1 and 28.1
to 38.5 mV at code 2; the worst is 63.3 mV at code 0, slow_cold and 110 C.

.. image:: ugf_codes_vs_temp.png

Supply rejection and its stretch row
------------------------------------

Cc ties the pass gate to vout, so ripple on vdd reaches the pass device's Vsg and only the
loop gain removes it. At 100 kHz the rejection is then close to 20 log(f_u/100 kHz). With
Cc of 17 pF the unity-gain frequency at 5 mA is 2.45 MHz at slow_cold, and the psrr bench
reads 27.80 dB there (29.69 dB at tt, 31.52 dB at fast_hot, `signoff run --release
signoff/ldo.toml` on 74857ac with all four blocks extracted). 30 dB at slow_cold needs f_u
near 3.2 MHz, so Cc near 13 pF.
Every corner's f_u rises with it, and the worst phase margin, at fast_hot, 1 mA and 110 C,
falls with it.

Three attempts were made on a copy with fewer Cc units, each run as `signoff sim` of psrr at
the three corners and of loop_gain at 1 mA (-20, 27 and 110 C) on the extracted core at
7839150, before the pass stage was drawn. The drawn pass stage moved the figures of the full
Cc by 0.3 dB and 0.9 deg, so the trade below still holds:

===================================  ===================  =========================  ========================
Cc                                   psrr at slow_cold    psrr at tt / fast_hot      phase margin, fast_hot,
                                                                                     1 mA, 110 C
===================================  ===================  =========================  ========================
8 units, 17.0 pF (core extracted)    27.53 dB             29.38 / 31.18 dB           57.70 deg
6 units, 12.7 pF                     29.83 dB             31.67 / 33.44 dB           49.68 deg
5 units, 10.6 pF                     31.27 dB             33.09 / 34.84 dB           44.33 deg (row missed)
5 units and one half unit, 11.7 pF   30.52 dB             32.35 / 34.11 dB           47.14 deg
===================================  ===================  =========================  ========================

The stretch limit can therefore be met only by cutting Cc to about 11.7 pF, which leaves
2.1 deg between the worst phase margin and the binding limit of 45 deg, against 12.7 deg now.
The crossings, the model's 3 deg spread and the other rows at the smaller Cc (droop,
start-up, output error) were not run for that value. We keep 17 pF, so the stretch row stays
missed at tt and slow_cold, and it stays in signoff/pending with its best figure of 27.53 dB
at slow_cold.

Regulation, dropout and noise
-----------------------------

Three benches give the datasheet's regulation figures, each from Newton operating points with
the state check of the other DC benches. load_regulation takes the output at 10 and at 1 mA at
the corner's input; line_regulation takes it at 1.98 and at 1.62 V input, at 10 mA and at 1 mA,
and prints the larger slope. dropout takes the operating point at the corner's input and
10 mA, then sweeps the input down in 2 mV steps to 1.15 V, each point starting from the one
before, and reads the input at which the output at the load point has fallen 1% below its
regulated value. The sweep checks the bias branch and the start-up's sense at the crossing
too, so a crossing reached by a bias that collapsed would stop the run. Rows of our own hold
each one to the specification: dropout at most 420 mV (1.62 V less 1.2 V), load regulation
within 25 mV over 9 mA, and line regulation within 25 mV over 0.36 V.

=========================================  ============  ============  ============
Figure                                     tt            slow_cold     fast_hot
=========================================  ============  ============  ============
dropout at 10 mA (input less output)       240.1 mV      260.4 mV      227.7 mV
the same between the pins                  234.1 mV      254.4 mV      221.7 mV
load regulation, 1 to 10 mA                -0.097 mV/mA  -0.105 mV/mA  -0.110 mV/mA
line regulation at 10 mA                   0.51 mV/V     0.55 mV/V     0.57 mV/V
line regulation at 1 mA                    0.05 mV/V     0.07 mV/V     0.04 mV/V
output noise at 100 kHz, 5 mA              11.5 nV/rtHz  11.3 nV/rtHz  12.3 nV/rtHz
=========================================  ============  ============  ============

At the 1% point the 4000 um pass device runs in its linear region, so the dropout is mostly
its on-resistance with the gate near its lowest voltage: 25 Ohm at slow_cold (254 mV between
the pins at 10 mA). The input and
output are taken at the bench's sources, so the dropout between the pins leaves out the 0.1 Ohm
of supply and the 0.5 Ohm of wire, 6 mV at 10 mA. The loop's gain holds the output within
1 mV over the load range and within 0.2 mV over the input range. The noise bench's spectrum
(.noise from 100 Hz to 10 MHz, 20 points a decade) falls from 112 to 127 nV/rtHz at 100 Hz,
in the devices' 1/f region, to a floor of about 11 nV/rtHz from 30 kHz to
1 MHz, and rolls off above the unity-gain frequency. The figures are from ``signoff run
--release signoff/ldo.toml`` on a37157a.

Start-up and the crossings
--------------------------

The amplifier can pull the pass gate up only once vdd exceeds vref + Vsg(mirror) -
Vgs(pair). Below that the reference side of the pair wins and vout would follow vdd. This
headroom is 1.10 to 1.18 V at the three corners and at most 1.21 V at the crossings
(error_amp_op, fs_cold_low), under the 1.24 V budget of the plan.

The short benches were run once outside CI at eight crossings of the specification's ranges
with `make crossings`: ss at 110 C, ff at -20 C and at 110 C with 1.62 V, fs at 110 C and
1.98 V, fs at -20 C and 1.62 V, sf at 110 C and 1.62 V, ss cold with bcs passives, and ff hot
with wcs passives. The first cut ran them on the schematic, then on the extracted core, and
now on all four blocks extracted (`make crossings` on 6984665, 7 min 3 s on 8 cores). Every
block works at every crossing on every netlist, and no row is missed:

===========================  ====================  ============  ==============  ============
Figure                       Worst crossing        schematic     core extracted  all four
===========================  ====================  ============  ==============  ============
start-up peak, 1 mA          fs_hot                1.236 V       1.235 V         1.234 V
phase margin, 1 mA           fs_hot                57.6 deg      57.6 deg        58.5 deg
droop, 1 to 10 mA            slow_hot              41.6 mV       41.6 mV         38.6 mV
recovery to 10 mV            slow_hot              1.02 us       1.03 us         1.02 us
lowest vout in the ramp      fs_cold_low           -0.035 V      -0.035 V        -0.035 V
start-up headroom            fs_cold_low           1.21 V        1.21 V          1.21 V
largest Vsg at 10 mA         fs_cold_low           not printed   not printed     0.931 V
===========================  ====================  ============  ==============  ============

Each block's own figures at the crossings, all four extracted: the bias branch carries 3.8 to
7.0 uA and settles within 0.13 us of the ramp's end (bias_startup), and the start-up draws
0.11 to 0.25 uA once running with sense at 1.5 to 3.4 mV. The amplifier's gm is 301 to 382 uS
with its mirror pole at 20 to 26 MHz (error_amp_op). The pass stage's largest Vsg at 10 mA
is 0.931 V, at fs_cold_low, and its C1 3.7 to 4.9 pF (pass_op). The whole function's largest
excursion is 42.0 mV, at slow_hot. At fast_cold_low (ff, -20 C, 1.62 V) error_amp_op reads a
pair inversion coefficient of 0.106. The row pair_inversion holds 0.1 at tt only, where the
pair is sized, and the figure reads low or high by the slope factor of a replica at Vsb = 0
(Measurement limits), so it is listed here rather than kept as a row.

The start-up runs that the review asked for, at fast_hot, give these highest outputs
(startup bench, crossings configuration, all four blocks extracted, the core-only extraction
in brackets):

================================================  ==================  ==================
Run                                               1 mA                10 mA
================================================  ==================  ==================
input ramped to 1.62 V in 10 us (fast_hot_low)    1.222 V (1.229 V)   1.206 V (1.206 V)
input ramped to 1.98 V in 1 ms                    1.200 V (1.200 V)   1.199 V (1.199 V)
================================================  ==================  ==================

Release 2: power-down and the load-range code
---------------------------------------------

Release 2 adds a power-down and a 2-bit load-range code, both driven by the tile's control
logic at dvdd level (1.08 to 1.32 V). Each control is active high and inactive at 0 V, so with
every control low, or with dvdd at 0 V at any time, the regulator is the release-1 design at
code 3. The control logic, ldo_ctrl, sits in the tile's always-on domain and drives them
(Control logic, below).

=========  =========  ==============================================================
Port       Level      Meaning
=========  =========  ==============================================================
dvdd       supply     the logic's supply, 1.08 to 1.32 V, or absent (0 V)
pd         dvdd       high powers the regulator down
shed0      dvdd       high sheds the tail group of 2 units
shed1      dvdd       high sheds one tail unit
shed2      dvdd       high sheds one more tail unit
bias_ok    dvdd       output: high while the bias runs and pd is low
=========  =========  ==============================================================

=====  ======================  ==========  ==========  ====================================
Code   shed2, shed1, shed0     Tail units  Tail (tt)   Range it serves
=====  ======================  ==========  ==========  ====================================
3      0, 0, 0                 5           25 uA       1 to 10 mA, the release-1 loop
2      0, 0, 1                 3           15 uA       0.5 to 5 mA
1      0, 1, 1                 2           10 uA       0.2 to 2 mA
0      1, 1, 1                 1           5 uA        0.1 to 1 mA, the tile idling
=====  ======================  ==========  ==========  ====================================

The figures below come from ``signoff run --release`` of signoff/ldo.toml on 017d022 and of
signoff/core.toml on cae6bdf (the README's tables), with every block extracted.

Level shifter
~~~~~~~~~~~~~

level_shift (67.7 by 27.6 um, 1868 um2) holds four up-shifting channels and one down-shifting
channel. Each up-shifter is a cross-coupled PMOS pair on vdd with an input inverter on dvdd;
its NMOS are 4:1 wider than the PMOS they pull down, so a 1.08 V gate overcomes a PMOS at
1.98 V. pd_b carries 0.3 pF (the start-up's ramp capacitor and three gates), so its side is
twice the others. A ratioed pull-up would have been either weak or fast (finding 35), and a
plain latch keeps pd high when dvdd is lost. So each output has a 0.3/10 um default device
that a vdd-side detector of dvdd absent turns on: four long PMOS in series with their gates
on dvdd, against an NMOS whose gate is dvdd. With dvdd up the chain's top device sees only
vdd - dvdd and passes 21 nA at most; with dvdd at 0 V it lifts the detector in tens of
nanoseconds. bias_ok is ok_h brought down through two inverters on dvdd.

The slowest output edge is 6.20 ns at slow_cold (3.83 ns at best), against 20 ns. The static
current is at most 1.22 nA a channel, detector included, with every input high at fast_hot,
1.20 nA with every input low, and 0.27 nA once dvdd is lost or has never come (rows
level_shift_edge and level_shift_static_* of core.toml).

A logic supply held between 0.4 and 0.7 V is outside the specification, and there the cell is
in neither state: the detector has not yet handed the outputs to the defaults, and the input
inverters and latches cannot flip them. The level_shift bench with dvdd at 0.4, 0.55 and
0.7 V (``signoff sim signoff/core.toml level_shift --corner fast_hot,slow_cold --at
dvdd=0.4,0.55,0.7``, outside CI) found outputs out of their state in five of the six runs,
and with every input high it drew up to 6.56 uA a channel (fast_hot, 0.55 V) and 1.79 uA a
channel (slow_cold, 0.7 V). A supply that falls through that range in a microsecond passes
it, as dvdd_loss shows; no row holds a supply that stays there.

Switched tail
~~~~~~~~~~~~~

The tail keeps its five units in the common-centroid row. One unit is always on, and the
groups of 2, 1 and 1 units each have an NMOS series switch on their drain side at vdd level,
so nbias sees no switching charge. With 8 uA a unit, the bias branch's upper limit, the
largest drop across a switch is 2.56 mV at slow_cold (tail_switch_drop, core.toml), against
10 mV. The switches sit beside the lower pair row.

Each code keeps the PTAT-flat bandwidth: the unity-gain frequency at 0.5 mA moves by a factor
of 1.062 at most from -20 to 110 C over codes 0 to 2 (ugf_ratio_codes, fast_hot, code 2).
The lowest phase margins are all at fast_hot, 110 C and the code's lightest load:

=====  ==================  =========================  ===================  =======================
Code   Phase margin        Droop, 1 us edges          Recovery to 10 mV    Ground current (tt)
=====  ==================  =========================  ===================  =======================
3      58.62 deg, 1 mA     29.82 mV, 1 to 10 mA       1.006 us             35.26 uA at 1 mA
2      58.55 deg, 0.5 mA   34.93 mV, 0.5 to 5 mA      1.028 us             25.26 uA at 0.5 mA
1      51.35 deg, 0.2 mA   39.22 mV, 0.2 to 2 mA      1.050 us             20.26 uA at 0.2 mA
0      52.67 deg, 0.1 mA   53.77 mV, 0.1 to 1 mA      1.264 us             15.25 uA at 0.1 mA
=====  ==================  =========================  ===================  =======================

Stepping the code 3 to 0 and back, one step a microsecond at 1 mA, moves the output by 3.91 mV
at most (code_change_excursion, fast_hot).

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

While pd is high, ptat_bias pulls nbias to vss and pbias to vdd, so neither branch nor the
resistor string carries current (the string's voltage reads 0.12 mV at fast_hot).
bias_startup cuts its charge chain at the top, holds sense at vss, and pulls the pass gate to
vdd through a PMOS of its own as wide as the hold. The ramp capacitor's lower plate is on pd_b,
which follows vdd on the ramp and rises when pd falls, so a wake-up kicks sense as the input
ramp does (finding 32). ok_h rises once the hold is released, pd is low and nbias is up; with
nbias in its stack at L 4 um, the bias current itself discharges the node, and ok_h no longer
pulses as pd_b rises ahead of the kick.

Powered down, vdd and dvdd draw 0.18 uA at fast_hot (off_current, 1 uA), and the output stays
below 36 mV through the input ramp with pd high (off_ramp_peak). bias_ok rises 0.38 to 0.51 us
after the bias runs, and 0.307 us or more before the output settles (bias_ok_delay).

The wake-up follows the logic's sequence (finding 31): code 3 from pd falling until a count of
150 cycles of 50 MHz (3.0 us) from bias_ok rising has ended, then one code step a microsecond
to the requested code. The count is the slowest code-3 wake-up from bias_ok rising to an
output within 2%, 1.79 us at ss, -20 C, 1.62 V and 10 mA (Crossings, below), with 1.2 us of
margin; the control logic's wake count is this figure. The wake-up takes 4.49 us at code 3 and
1 mA and 4.70 us into code 0 at 0.1 mA (slow_cold, against 10 us), with peaks of 1.230 and
1.263 V at fast_hot.
A rewake after 0.5 us of power-down, the shortest pd pulse the logic makes (finding 36),
settles in 4.34 us with a peak of 1.244 V; the output is still near 1 V when pd falls. With
dvdd lost while pd is high, the defaults bring the regulator back at code 3 within 7.23 us of
the fall's start (dvdd_loss_restart), and with dvdd at 0 V throughout the input ramp starts it
in 3.57 us with a peak of 1.234 V (startup_settle_nodvdd, startup_peak_nodvdd; finding 33).

Every Newton deck sets the tail groups, the control nets, the latches and the detector at the
state of its code and of pd, and the guard rows compare code 0 and code 3 with the settled
transient at -20 and 110 C: 0.0026 mV at most, on nbias at slow_cold and 110 C.

Control logic
~~~~~~~~~~~~~

ldo_ctrl (``rtl/ldo_ctrl.sv``) is a small sequencer on the kit's standard cells, clocked at
50 MHz in the always-on domain. It turns the tile's power controller's two requests, en_req
and range_req, into pd and the shed levels, and tells the tile when the rail can be used with
ready. Every output comes from a flop, so the shifters never see a glitch.

============  =========  ==================================================================
Port          Direction  Meaning
============  =========  ==================================================================
clk           input      50 MHz
rst_n         input      asynchronous assert, released through a two-flop synchroniser
en_req        input      high asks for the rail, low for a power-down
range_req     input      2 bits, the load-range code the tile asks for
bias_ok       input      from the regulator, through a two-flop synchroniser
pd            output     to the regulator's pd
shed[2:0]     output     to shed2..shed0, thermometer-coded from the code
ready         output     high while the rail is within 2% and the code is being served
============  =========  ==================================================================

After reset, or when en_req rises, the logic holds pd low and the code at 3 and counts
WAKE_CYCLES (150, 3.0 us) while bias_ok is high. A drop of bias_ok clears the count, so ready
only ever follows an unbroken 3 us of running bias (finding 34). At the end of the count ready
rises, and the code steps toward range_req one step a microsecond (finding 31). A range_req is
taken only when two successive synchronised samples agree, so a bit caught mid-change or a
one-sample glitch never reaches the tail. A change while ready is high steps the same way, with
ready held high, since each step moves the output by 4 mV at most. en_req low drops ready on the
next clock and raises pd two cycles later, and pd then stays high for at least 25 cycles
(0.5 us, finding 36) even if en_req returns at once. A wake-up that en_req ends before ready
goes the same way. If bias_ok falls while ready is high, ready falls with it and the logic
starts a fresh wake-up from code 3.

Reset is the inactive state: pd 0, shed 000 and ready 0 (finding 33). A tile whose always-on
domain comes up with rst_n low therefore never takes the rail from a regulator that started on
vdd alone. The en_req synchroniser also resets to 1, because a synchroniser that reset to 0
would read en_req as low on the first clock after reset and power the regulator down for
0.5 us before waking it (Design failures, ldo_ctrl powered down after every reset).

A reset wins over the power-down hold, so a reset during the hold ends pd at once, after as
little as 3 to 4 cycles (about 70 ns); ctrl_bench's 25-cycle check of pd leaves out the
cycles in which rst_n is low. Outside CI, rewake with pd held for 72 ns (``signoff sim
signoff/ldo.toml rewake --corner tt,slow_cold,fast_hot --at wake=2.2072e-5`` on 82b58da)
settles in 3.99 us at most (slow_cold) with a peak of 1.237 V (fast_hot), within the rewake
rows' limits. The output is still within 2% when pd falls at fast_hot, so there it settles
before bias_ok rises, which only adds to the margin of ready.

The datasheet gives the timing at the ports (Modes).

The self-checking testbench (``benches/ctrl_bench.sv``, ctrl_bench) puts the logic beside a
behavioural model of the regulator (``benches/regulator_model.sv``): bias_ok rises 0.3 to
0.5 us after pd falls and falls 13 to 36 ns after pd rises, and the output is settled 1.2 to
1.79 us after bias_ok, but only if the code stayed 3 throughout. Each scenario runs twice, once
with the slowest delays and once with delays drawn from a fixed seed: wake-up after reset,
power-down, a one-cycle low on en_req, en_req low during the count, bias_ok lost during the
count and while ready, range changes while waking and while on, one-sample range_req glitches
at every phase of the step timer, dvdd first with vdd late, and reset in seven states. Monitors
run throughout: ready never high while the model's output is unsettled, pd high for at least
25 cycles, shed always a thermometer code that moves one step at a time and at most once a
microsecond, ready within 12 us of a wake-up request, and no unknown output after reset. The
latencies are held to exact windows from the ports, so one synchroniser stage too few, a count
one cycle short or a step one cycle long each fail: ready 151 to 152 cycles after bias_ok
rises, ready 2 to 3 cycles after en_req or bias_ok falls, and steps exactly 50 cycles apart,
with a range_req change 4.5 cycles before a step edge taken at that step and one 3.5 cycles
before it only at the next. ctrl_outputs synthesises the RTL in Yosys and counts the output
bits not driven straight from a flop.
ctrl_reset (``benches/ctrl_reset.sv``) resets four copies of the logic, with the clock
running, stopped low, stopped high and unknown, while every input is unknown, and counts the
output bits left unknown. The planted fault (``tests/faults/ctrl_count_hold.patch``) lets the
count hold through a drop of bias_ok instead of restarting; ctrl_bench then finds four
failures, ready coming about 0.5 us after bias_ok returns.

The logic goes through the kit's stock OpenROAD flow by ``flow/ctrl_flow.sh``, with
``flow/config.mk`` and ``flow/constraint.sdc``: the 50 MHz clock, 4 ns budgets on every port,
both corners (1.08 V at 125 C and 1.32 V at -40 C) in the flow's repairs, the track pitches of
0.48 by 0.42 um that cut the routing time to a third, and a clock tree in clusters of 8. After
the flow, one OpenROAD session for each corner loads that corner's Liberty alone and reads the
worst slack with a 5% derate. In ``signoff run --release signoff/ldo.toml`` on 017d022 (81 s
on one core in a run of its own on 564524d) it routed with no violation, 258 cells (1664 with fill) on a die of 17515 um2, with
setup and hold slack of 14.80 and 0.31 ns at the slow corner and 15.38 and 0.10 ns at the
fast one. Half of the die is the platform's margin for its power ring. The plan reckoned on
about 150 cells; synthesis gives 228, 44 of them flops (Yosys encodes the four states one-hot),
and the flow's clock, port and hold buffers bring the count to 258. The area is small either
way, so we kept the counters at their natural widths.

Bench time
~~~~~~~~~~

The release-2 rows add 97 runs to ldo.toml, 34 of them transients and 63 small-signal runs
of loop_gain and ugf_temp at codes 0 to 2. To keep CI within 20 minutes,
load_step starts from the Newton operating point, as top_load_step does, and runs 12 us
instead of 60 us from the ramp; wakeup, rewake and dvdd_loss wake or lose dvdd at 15 to 22 us
instead of 30 to 45 us; power_down, newton_guard, code_change and startup take coarser maximum
steps. The commit that made the change lists the rows it touched at the three corners,
before and after; among them the figures moved by 0.04 mV (code_change_excursion), 0.003 V
(wakeup_peak_idle) and 0.006 us (bias_ok_delay, wakeup_settle_idle) at most. make test runs
core, then ldo on every core with top on two beside it.

The logic, the whole circuit and the rows of codes 0 to 2 added 17 runs: ctrl_bench and ctrl_reset (a second or two
each), ctrl_flow (about 80 s on one core), modes_function at three corners (about 2 min each
on one thread), the model at code 0 and 0.5 mA at three corners, load_step at codes 1 and 2
at three corners and ground_current at codes 1 and 2 at tt. The logic's fault reruns
ctrl_bench once more. CI on a clean clone of 4386e33 took 1119 s (the README gives the parts),
against 1038 s before them.

Crossings
~~~~~~~~~

``make crossings`` runs the release-2 benches at the crossings of the logic supply with the
input: dvdd 1.08 V with vdd 1.98 V and dvdd 1.32 V with vdd 1.62 V, each at ss, -20 C and
wcs passives and at ff, 110 C and bcs passives. power_down, rewake, dvdd_loss, code_change
and the two level_shift benches ran once at each of the four; wakeup at codes 0 and 3 and at
0.1 and 10 mA; and startup and function with dvdd arriving during vdd's ramp (its 10 us rise
from 5 us) and after it (from 15 us). In every other run dvdd is up before vdd. Every figure
is within its row's limit (build/signoff/crossings_logic, crossings_wakeup and
crossings_dvdd_late; 357 s on 8 cores, on b4f1619). dvdd_loss ran again on 5781aac, after its
measure was corrected to count from the start of dvdd's fall (crossings_dvdd_loss); its row
below is from that run. modes_function, the whole circuit with ldo_ctrl's RTL, ran at the four
crossings with the deck of d502902 (build/signoff/crossings_modes); its rows are the
last four below:

==================================  ========================  ===========  ===============
Figure                              Worst crossing            Worst        Limit
==================================  ========================  ===========  ===============
off current                         fast_logic_low            0.196 uA     at most 1 uA
output with pd high in the ramp     fast_logic_low            35.6 mV      at most 0.1 V
wake-up at code 3                   slow_logic_high, 10 mA    4.75 us      at most 10 us
wake-up into code 0                 slow_logic_high, 10 mA    4.96 us      at most 10 us
highest output in a wake-up         fast_logic_low, code 0    1.263 V      at most 1.32 V
bias_ok margin, wakeup              fast_logic_high           0.239 us     at least 0 us
the same in rewake                  fast_logic_low            0.184 us     no row
rewake                              slow_logic_high           4.34 us      at most 10 us
restart after dvdd lost             slow_logic_high           7.31 us      at most 20 us
code change                         fast_logic_high           3.91 mV      at most 20 mV
shifter edge                        slow_logic_high           6.14 ns      at most 20 ns
shifter static current a channel    fast_logic_low            4.23 nA      at most 100 nA
start-up with dvdd late             slow_logic_high           3.43 us      at most 20 us
start-up peak with dvdd late        fast_logic_low            1.234 V      at most 1.32 V
function with dvdd late             slow_logic_high           33.39 mV     at most 100 mV
whole circuit, output while ready   slow_logic_high           33.39 mV     at most 100 mV
ready after the output settles      slow_logic_high           1.511 us     at least 0 us
ready after en_req                  slow_logic_high           6.08 us      at most 12 us
output through dvdd's loss          slow_logic_high           0.144 mV     at most 100 mV
==================================  ========================  ===========  ===============

The slowest code-3 wake-up from bias_ok rising to an output within 2% is 1.79 us, at
slow_logic_high and 10 mA (1.53 us at slow_cold and 1 mA in the sign-off run), so the count of
3.0 us leaves 1.2 us of margin. With dvdd arriving late, the regulator has already started at
code 3 on vdd alone, and dvdd's arrival with every control low moves nothing: function's
excursion is the same to the printed digits with dvdd from 5 or from 15 us.

Design failures
---------------

Each entry gives what failed, the cause and the fix.

Amplifier gain 41.7 dB with the pair at L 1 um
   The pair's own gds (gm/gds 151 in the tt table at IC 0.1) limited the gain. The pair moved
   to L 2 um (gm/gds 350), which gives 47.9 dB at tt and at least 46.1 dB everywhere.

Finger width over the kit's 10 um
   The first-cut bias unit (88 um in 8 fingers) and pair units (105 um in 10 fingers) had
   11 um and 10.5 um fingers. The new units use 10 um fingers.

Start-up stuck at tt and -20 C
   With the first-cut start-up cell the sense node stayed at 1.02 V after the ramp, so the
   gate hold stayed on and vout stayed at 0 V (loop_gain at tt, -20 C). The same cell left
   some mismatch samples at 0 V in dc_error at 1.98 V. The discharge NMOS (10 um, L 1 um, in
   weak inversion on nbias) could sink only about 0.57 uA against the 0.49 uA of the charge
   chain at tt, where sense already sat at 70 mV, and its weak-inversion current falls when
   cold. The chain now draws 0.14 to 0.25 uA and the discharge device is half an M1 unit, which
   sinks at least 12 times that.

Gate hold off during the ramp
   The weak charge chain could not follow a 10 us ramp, so sense stayed low and the hold was
   off until vdd reached about 1.2 V, and the pass gate lagged vdd by up to 0.6 V. The 216 fF
   capacitor from vdd to sense fixed it.

Bias current low with R taken from 54 mV
   I R is 8 to 10% above (kT/q) ln 8 (moderate inversion and channel-length modulation).
   R was trimmed in simulation to 44.4 squares for 5.0 uA at tt.

Small-signal operating point in the wrong state
   With nodesets on the top-level nets only, Newton iteration failed and ngspice's fallback
   landed in the zero-current state at several loads and temperatures (2.4 to 2.9 V away
   from the transient). The drift check caught it. The benches then took ngspice's transient
   operating point with a 10 us source ramp. Its first attempt held the input at 0 V, because
   the transient op takes the ramp's value at time zero, so the ramp was replaced by a
   constant before the operating point was taken. Newton from nodesets on every main node,
   with the fallbacks off and the state checked, later replaced the transient op (Operating
   points).

All six temperatures of ugf_temp ran at 27 C
   `reset` reapplies the header's .temp, which undid the temperature set before it. The
   temperature is now set after each reset.

Load-step window closed at the middle of the rising edge
   The measurement took the end of the plateau as the first sample below the top after the
   edge's midpoint, which is the midpoint itself. Its test with a known waveform failed. The
   window now runs from the start of the rising edge to the start of the falling edge.

.noise aborted
   The noise input source had no AC value. It is set before the analysis.

Comparison written as > in a control block
   ngspice's control language reads ``>`` as an output redirection, so ``slope_id > 1n``
   wrote a file named 1n and left the mask empty. The comparison is written ``gt``.

deriv of an expression gave zeros
   ``deriv(ln(...))`` returned a zero vector, while ``deriv`` of a named vector worked. The
   logarithm is stored in its own vector first.

Replica bias of error_amp_op taken from an unchecked op
   The replica amplifier runs on its own PTAT bias, which has a zero-current state, and its
   op was not compared with anything, so a wrong state would have gone into pair_inversion.
   Both nbias nodes of that op must now lie within 2 mV of the regulating LDO's settled
   nbias (2e-7 mV at tt).

Operating-point check of ugf_temp on a sum
   ugf_temp compared the sum of nbias, gate and vout with the settled transient, so drifts
   of opposite sign could cancel. Each node is now compared on its own, as in the other
   small-signal benches (at most 0.003 mV at tt).

Ground current with no sign check
   ground_current has only an upper limit, so a sign slip in the input or load current would
   have read as a low figure. The run now fails on a negative ground current or a load that
   draws nothing, which a run with the load current's sign flipped confirmed.

LU.b bench refused by the sign-off configuration
   A command bench must name a cell and read the run's netlist, so the first latchup benches,
   which read only the GDS, were refused. layout/latchup.py now takes ``--netlist`` and fails
   unless the cell it measures is a subcircuit of that netlist, which ties the measured GDS to
   the run's extraction.

Loop model without the Miller term of gm_p
   The first cut of the model's denominator multiplied out the two node admittances and left
   out the coupling s Cm gm_p, so at 5 mA and tt it read 8.4 MHz and -6.9 deg against the
   transistors' 3.0 MHz and 76 deg. The denominator now comes from the full nodal
   determinant, and tests/test_model.py holds the unity-gain frequency to gm_ea/(2 pi Cm)
   within 5%.

A transient operating point for every ac run of the model bench
   The amplifier deck first took ngspice's transient op, and with it set every later op and
   ac run did the same, so the deck took 2 min 48 s at tt on the extracted core. The bench now
   settles the bias once from the input ramp and starts every later op from a .nodeset at the
   settled nbias, pbias and start-up nodes. Each op is checked against the settled nbias
   (within 2 mV), and the deck takes 19 s.

Model bench accepted any positive tail current
   The amplifier deck checks each op against the nbias that its settling run reached. A bias
   left in its zero-current state by that run would pass the check, and a tail of a few nA
   would still have passed the bench's sign check, so the model would have been built on a
   dead amplifier. Found at the review of this change, with no such run seen. The bench now
   fails unless the tail carries at least 5 uA, five units at the 1 uA floor of the bias
   branch (25.0 uA at tt).

Supply-rejection plot with a stand-in folder
   Until a whole run had written psrr.txt, scripts/plots.py fell back to the folder of a
   single-bench `signoff sim`, which can be older than the run that the plot names. Found at
   the same review. The plot now reads only the whole run's folder and fails if it is missing.

Newton's first step gave NaN at -20 C
   With the start-up's charge chain c1 to c3 left at 0 V, its devices conduct next to nothing
   and Newton's first step gave NaN on every node at -20 C (the bias cell and start-up alone
   at tt reproduced it). The chain nodes now start near vdd.

Newton diverged at slow_cold and -20 C
   Nodesets from the middle of each node's range diverged there. Tail, mirror or gate alone
   0.08 to 0.13 V high, or the bias nodes together, was enough. The nodesets now sit at the
   slow, cold end of each range. Each of seven nodesets moved by 0.04 V either way, one at a
   time, still converged in all 60 loop_gain cases of the check.

Every slow_cold run failed in the first whole run on four extracted blocks
   That run still had the mid-range nodesets. Every Newton deck at slow_cold stopped with NaN
   or a singular matrix, and 120 of the 360 dc_error runs gave no value. Setting the nodes one
   group at a time to the settled state showed that the bias nodes, and the gate with the
   output, had to start close. With the nodesets at the slow, cold end every Newton bench
   converged at slow_cold, and the next whole run passed.

The model's amplifier deck ran for 16 minutes
   At slow_cold and -20 C (make model-sweep) Newton failed from the deck's nodesets, and with
   gmin and source stepping off ngspice went on to its transient operating point, which had
   not finished after 16 minutes. The deck now deselects the transient op with optran, stops on
   sim_status, and sets the charge chain's nodes near vdd. The bench also fails on any line
   that shows a fallback. The same deck now fails in 6 s when Newton fails.

Guard transient at fast_hot and -20 C
   With Newton alone, the transient's own operating point at zero supply left vout floating and
   the transient of newton_guard aborted. The ramp now starts from every node at 0 V (uic).

Planted-fault builds broke each other
   The first whole run with the Miller fault in the drawing failed the fault's build: the
   kit's PCell library writes each preprocessed module under one fixed name in the temp folder
   and deletes it after loading, and the three faults' builds ran at once. The layout
   helpers (layout/rows.py) now give their process a temp folder of its own. Four builds at once then loaded the
   library without error.

Start-up current with no sign check
   startup_idle_current has only an upper limit, so a sign slip in the ammeter would have read
   as a pass. Found at the review of this change, with no such run seen. The bench now stops
   on a current of zero or below, which a run with the ammeter reversed (-0.203 uA at tt)
   confirmed.

Magic refused the top cell's ports in the LEF flow
   The first layout/lef.tcl selected the labels in each port's box and made the port there.
   On the top cell that box also caught pass_stage's vdd label under the vdd strap, and a
   label on a pin shape is already a port once Magic reads the GDS, so ``port make`` stopped
   with "Exactly one label may be present under the cursor box". A label that Magic already
   made a port now only takes its index in the schematic's order, and its pin shape is its pin.

The ramp-started load step on the flat top took 13 minutes
   load_step's 60 us from the input ramp ran 13 min of ngspice at tt on the flat rc
   extraction, which would have put three such runs at the end of every CI. top_load_step
   starts from the Newton operating point and runs 12 us; it gives the same droop, recovery
   and release overshoot to the printed digits (The top cell).

Tail switch dropping 10.1 mV
   The first cut gave each tail unit 5 um of series switch, which dropped 10.1 mV at
   slow_cold with 8 uA a unit, over the 10 mV budget. At 20 um a unit the drop is 2.56 mV
   there (tail_switch_drop) and 5.3 mV in the worst case, ss at 1.62 V and 110 C.

Shifter latches at -4.7 V in Newton
   With no nodesets on the level shifter, Newton left cross-coupled nodes at unphysical
   voltages such as -4.7 V. Every latch node, the detector and the control nets now have
   nodesets at the state of the deck's code and pd (benches/newton_start.spice).

Loop-gain sign check tripped at code 0
   loop_gain stopped any run whose phase at 10 Hz was beyond 45 deg, as a sign error. At code
   0 and 0.1 mA the dominant pole sits near 10 Hz, so a sound loop reads -46 deg there. The
   bound is now 90 deg: a sign error still reads near 180 deg.

pd_b edge of 12 ns
   pd_b carries 0.3 pF. With the same 1 um PMOS as the other channels its rising edge took
   12 ns at slow_cold; the pd channel's complement side is now twice as wide (6 ns).

bias_ok pulsed as pd fell
   The first ok_h was a gate of hold and pd_b. After a power-down sense is low and the hold
   high, and pd_b rose a few nanoseconds before its kick released the hold, so ok_h pulsed
   high for a few nanoseconds before the bias ran. nbias is now in the NMOS stack, at L 4 um,
   so okn stays up until the bias runs.

Newton diverged at code 2, 100 and 110 C
   The level shifter's detector chain first took the start-up chain's nodesets (near vdd
   less 0.1 to 0.4 V), and Newton diverged at tt, code 2, 5 mA, 100 and 110 C on the
   extracted cells. With dvdd up the chain's gates sit at dvdd and its bottom device takes
   nearly all of vdd, so its inner nodes now start within 70 mV of vdd, and the start-up's
   new net low at vss.

A ternary inside a B-source read the wrong level
   A deck wrote the shed drive as ``v = {code < 2 ? 1 : 0} * v(dvdd)`` and read 1.0 V
   where dvdd was 1.08 V. The level is now a .param computed once (``shed0_level`` and the
   like), and the B-source multiplies v(dvdd) by it.

newton_guard stopped on 'timestep too small'
   The uic ramp of newton_guard stalled at 10 ps on the pwl breakpoint that the late-dvdd
   option put into every deck's dvdd source, even when the option was off. dvdd now comes
   from a B-source, which has no breakpoints.

Model bench without the level shifter
   The model bench and the two sweep benches list the cells they put in their netlist, and
   the list missed level_shift once ldo held it, so every model run stopped on an unknown
   subcircuit and the Miller fault aimed at model_pm_1ma could not be judged. level_shift is
   now in the list.

make overlap found four loop_gain runs
   scripts/overlap.py ran loop_gain with iload and temp set, and signoff sim crossed them with
   the code of every row of the bench, so it found runs at codes 0 to 2 beside code 3 and
   stopped. It now sets the code too, and runs each code at its own lightest load.

Load steps measured from an output that might not regulate
   Found reading the change as at a design review, with no such run seen. load_step now
   starts from the Newton operating point, whose state the op checks, but its transient takes
   its own operating point, and step_figures and code_change took the level before the step
   as their baseline whatever it was. A dead or held-off output would have shown no droop and
   passed. Both measures now fail unless that level lies within 0.1 V of 1.2 V.

dvdd_loss counted from 10 ns into the fall
   Found at the same reading. The measure took dvdd's 99% crossing, 10 ns into its 1 us fall,
   as the start that dvdd_loss_restart's about names. It now takes the last sample at the
   initial level; the figure grows by those 10 ns (7.222 to 7.232 us at slow_cold).

Tail-switch drops read from an unchecked op
   Found at the same reading. The amplifier bench reads the switch drops from a second op at
   8 uA a unit and did not check that it ran; a failed op would have left the vectors of an
   earlier analysis. The bench now stops unless that op's tail carries about 40 uA.

Start values with a formula that did not give them
   newton_start's comment derived the tail's shift per code as n UT ln(5/m), 58 mV at code 0,
   while the value used, 0.023 ln(5/m), is UT ln(5/m) at -20 C: the pair's sources follow UT,
   its gates n UT. The comment now says so; the values did not change.

ldo_ctrl powered down after every reset
   The first cut reset the en_req synchroniser to 0 and the sequencer to its wake-up state. On
   the first clock after reset the sequencer read en_req as low, raised pd for 25 cycles and
   then woke the regulator again, so a reset with en_req high took the rail away for 0.5 us
   and the wake-up after it. ctrl_bench's reset_wake.pd_low and dvdd_first.pd_low checks failed (two of each). The
   synchroniser now resets to 1, so only an en_req that stays low after reset powers down.

modes_function voided by a time reversal in Icarus
   d_cosim cuts the analog step back to the moment Icarus changed an output. When ngspice then
   split the shortened step, Icarus was asked to run backwards, printed "Error: time reversal
   in Icarus Shim VPI", and the run was voided; it happened three times at the wake-up's pd
   edge with an output delay of 300 ps. The logic's outputs now leave d_cosim 25 ns after
   their clock edge, above the 20 ns maximum step, so no output lands inside a step. ready
   then rises 25 ns late, which ready_time includes and which flatters ready_margin by as
   much.

modes_function stopped at fast_logic_high
   Run at the crossings of dvdd with vdd (``make crossings``), ngspice stopped at 15.515 us
   at fast_logic_high with "timestep too small" (2.5e-20 s, cause unrecorded), the moment the
   dac bridge began the code's second step down. The same run to 16 us passed with a 10 ns
   maximum step, but then wrote repeated time points, which the measure refuses. A 1 TOhm
   shunt from every node to ground (``.options rshunt=1e12`` in the deck) lets the whole run
   through in 105 s. It adds 1 pA at 1 V, and it moved the three sign-off corners' figures by
   0.002 mV at most (excursion_mv 30.031 to 30.033 mV at tt).

A run-time error in vvp passed as a figure
   Found reading the change as at a design review, while ctrl_bench's four wait tasks were
   merged into one. A first version chose the port by a string argument, which Icarus lost
   inside the task's fork: vvp printed "VVP ERROR: %cmp/u operand width mismatch", went on,
   printed a failures line and exited 0, so only the count it printed (20) showed that
   anything was wrong. icarus.sh now fails on any "VVP ERROR" or "ERROR:" line, and the merged
   task takes an enum; the bench runs the same checks as before and the same mutants fail.

reset_excursion counted from 10 ns into dvdd's fall
   Found at the same reading. modes_function's window began at dvdd's 99% crossing, the start
   that dvdd_loss had already given up. Both now take the start of the fall from one function
   (fall_start). The release runs' waveforms give the same figures with either start.

Measurement limits
------------------

The pair's inversion coefficient in error_amp_op is computed from gm/ID with the slope factor
of a replica at Vsb = 0. The pair's source sits about 0.5 V above its bulk, so its real slope
factor is lower and the figure reads low. At ff, 110 C with wcs passives it came out
slightly negative (-0.002) with the first cut's device probes and 0.0002 at the ports of the
extracted core, which only says that the pair is in deep weak inversion there.
The row that holds it (IC 0.1 or less) is judged at tt, where it reads 0.066.

The pass stage's C1 is 3.8 to 3.9 pF at 1 mA in the model bench and 4.6 pF at 10 mA and
slow_cold in pass_op, below the plan's estimate of 7 pF, which included 0.5 pF of estimated
gate wire. A smaller C1 only raises the second pole.
