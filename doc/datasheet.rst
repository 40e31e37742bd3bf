Capless 1.2 V LDO on IHP SG13G2: datasheet
==========================================

Design
------

The regulator feeds the 1.2 V rail of one accelerator tile from a 1.62 to 1.98 V input. It
needs no capacitor off chip, because the 200 pF of decoupling inside the tile is its only output
capacitance. vsense is tied to vout at the load point, so the regulator holds 1.2 V where the
tile draws its current. Every device is an sg13_hv device of the SG13G2 PDK.

The loop is a two-stage Miller regulator. The error amplifier compares vsense with vref and
drives the gate of a PMOS pass device, and Cc from the gate to vout makes the gate the dominant
pole. A PTAT beta-multiplier bias sets the amplifier's tail current, and its input pair runs in
weak inversion. The kT/q of the bias then cancels the kT/q of the pair, so the loop bandwidth
moves by only 2 to 3% over the junction range. The design notes explain each block.

.. code-block:: text

                    vdd (1.62 to 1.98 V)
      +--------------+------------------+-------------------+
      |              |                  |                   |
    bias_startup   ptat_bias          error_amp           pass_stage
    kick, then     beta multiplier    NMOS pair,          PMOS pass device,
    hold the       K = 8, rppd R      PMOS mirror,        Cc on cap_cmim
    pass gate      5 uA a branch      tail 5 units        from gate to vout
      |  nbias        |                 |  out = gate       |
      +-------------->+------ nbias --->+------------------>+------ vout --> 200 pF, 1 to 10 mA
      |               |                 ^                                |
      |               |                 +---------- vsense <-------------+  (Kelvin sense at the load)
      | ok_h          | pd_h, pd_b      | shed0_b..shed2_b: tail groups of 2, 1 and 1 units off
      v               |                 |
    +-----------------+-----------------+-------------------------------------------+
    | level_shift: pd and shed0..2 up from dvdd to vdd, ok_h down to bias_ok;        |
    | with dvdd absent every vdd-level control rests inactive (on, code 3)           |
    +-----+--------+----------------------------------------------------+-----------+
          ^        ^                                                    |
        dvdd    pd, shed0..2 (active high, dvdd level)                bias_ok
          |        |                                                    v
    +-----+--------+----------------------------------------------------+-----------+
    | ldo_ctrl (always-on domain, 50 MHz, its own macro): synchronisers, a wake      |
    | count of 150 cycles while bias_ok is high, code steps of 1 us, pd held 25      |
    | cycles; every output from a flop                                               |
    +--------+-------------------+---------------------+--------------------+--------+
             ^                   ^                     ^                    |
         clk, rst_n            en_req           range_req[1:0]            ready
                           (from and to the tile's power controller)

The top level is ``cells/ldo.spice``. Every block and the top cell ldo, which places the five
blocks and wires them together, are drawn (``layout/draw.py``, one file a cell in ``layout/``). The macro's LEF is
``lef/ldo.lef`` and its xschem symbol ``cells/ldo.sym``. vsense must be joined to vout at the
load point outside the macro; inside it vsense runs on its own to the amplifier. The benches
put 0.5 Ohm of wire between the vout pin and the load point and take vsense there.

Pins
----

=======  =========  ====================================================
Pin      Direction  Description
=======  =========  ====================================================
vdd      supply     input, 1.62 to 1.98 V
vout     output     regulated 1.2 V at the load point
vsense   input      Kelvin sense, tied to vout at the load
vref     input      1.2 V reference, present whenever vdd is
vss      supply     ground
dvdd     supply     logic supply, 1.08 to 1.32 V, or 0 V (absent)
pd       input      power-down, active high at dvdd level
shed0    input      load-range code: high sheds 2 of the 5 tail units
shed1    input      load-range code: high sheds 1 tail unit
shed2    input      load-range code: high sheds 1 tail unit
bias_ok  output     dvdd level, high while the bias runs and pd is low
=======  =========  ====================================================

Every control is active high and inactive at 0 V. With every control low, or with dvdd at
0 V, the regulator runs at code 3 (shed 000, all five tail units), the release-1 loop. The
codes are 3 (shed2 shed1 shed0 = 000, 5 units), 2 (001, 3 units), 1 (011, 2 units) and 0
(111, 1 unit). The control logic ldo_ctrl drives these pins from the tile's always-on domain
(Modes, below).

Pin placement and area
----------------------

The pins as ``lef/ldo.lef`` places them. The LEF is written by Magic from the drawn top
(``make lef``), and every shape that is not a pin lies under OBS. vdd and vss take the 10 mA
paths on TopMetal1; vsense and vref are Metal4 lines.

.. pins: generated by scripts/datasheet_table.py from lef/ldo.lef, do not edit by hand

ldo: 344.250 by 275.060 um, rectangles from the lower-left corner

=======  =========  ======  =========  ====================================  ======
Pin      Direction  Use     Layer      Rectangle (um)                        Side
=======  =========  ======  =========  ====================================  ======
vdd      inout      power   TopMetal1  342.250, 175.030 to 344.250, 187.030  right
vout     output     signal  TopMetal1  219.610, 273.060 to 313.630, 275.060  top
vsense   input      signal  Metal4     0.000, 123.600 to 2.000, 124.600      left
vref     input      signal  Metal4     342.250, 122.400 to 344.250, 123.400  right
vss      inout      ground  TopMetal1  0.000, 0.000 to 2.000, 173.000        left
dvdd     inout      power   Metal2     320.670, 0.000 to 324.670, 1.000      bottom
pd       input      signal  Metal3     266.630, 0.000 to 267.630, 1.000      bottom
shed0    input      signal  Metal3     278.630, 0.000 to 279.630, 1.000      bottom
shed1    input      signal  Metal3     290.630, 0.000 to 291.630, 1.000      bottom
shed2    input      signal  Metal3     302.630, 0.000 to 303.630, 1.000      bottom
bias_ok  output     signal  Metal3     309.885, 0.000 to 310.885, 1.000      bottom
=======  =========  ======  =========  ====================================  ======

.. pins: end

The area of each drawn cell as the LVS check of its release run reports it:

.. areas: generated by scripts/datasheet_table.py, do not edit by hand

============  ==========  ====================================================
Cell          Area (um2)  Run
============  ==========  ====================================================
error_amp     22287       `signoff run --release signoff/core.toml` on cae6bdf
ptat_bias     13867       `signoff run --release signoff/core.toml` on cae6bdf
bias_startup  1523        `signoff run --release signoff/core.toml` on cae6bdf
pass_stage    27391       `signoff run --release signoff/core.toml` on cae6bdf
ldo           94689       `signoff run --release signoff/top.toml` on cae6bdf
============  ==========  ====================================================

.. areas: end

.. figure:: ldo_layout.png

   The top cell ldo with its five blocks, each metal in its own colour (``make layout-picture`` at 7d8f684).

Operating conditions
--------------------

==========================  ===============  ===================================
Condition                   Range            Note
==========================  ===============  ===================================
Input voltage (vdd)         1.62 to 1.98 V
Junction temperature        -20 to 110 C
Load current                1 to 10 mA       steps of 1 to 10 mA with 1 us edges
Load capacitance            200 pF           the tile's decoupling
Reference (vref)            1.2 V            from outside the block
==========================  ===============  ===================================

Every figure below is simulated at three corners. tt is the typical process at 1.8 V and 27 C.
slow_cold is the ss process with worst-case resistors and capacitors at 1.62 V and -20 C, and
fast_hot is the ff process with best-case resistors and capacitors at 1.98 V and 110 C. Rows
that set their own temperature (phase_margin, static_load_conductance) keep the corner's
process and supply.

Electrical characteristics
--------------------------

Each row below is a row of the sign-off configurations, where its full definition stands
(``signoff/ldo.limits.toml``, ``signoff/ldo.toml``, ``signoff/top.toml`` and
``signoff/core.toml``). Min and Max are
the smallest and largest value at the three corners over the row's loads, temperatures and
supplies. Typ is the value at tt, and where the row has several conditions at tt it is the
one closest to the limit. Status compares the worst value with the limit. A stretch row is
printed but gates nothing.

The Source column says what was simulated. "five extracted blocks" is the whole regulator
with all four blocks as Magic extracts them from the GDS (devices and wiring capacitance, no
resistance, no wiring between the blocks). "flat rc-extracted top" is the drawn top cell as one
flat extraction with wire resistance, the wiring between the blocks included. "extracted block"
rows run on one block alone, and "drawn GDS" rows are measured on the layout by our own
scripts (the path resistance on the top's rc extraction). The model rows compare the Python
loop model, built from block simulations of the five extracted blocks, with the transistors.
No figure below comes from the schematic.

A few rows need a word:

- noise is an estimate from ngspice's .noise analysis, not a transient measurement.
- psrr misses its stretch limit at tt and slow_cold. The rejection at 100 kHz follows
  20 log(f_u/100 kHz), and the unity-gain frequency f_u is lowest at slow_cold (2.4 MHz).
- output_error is untrimmed, mean plus and minus 3 sigma of 30 mismatch samples.
- model_ugf and model_pm are the distances of the loop model from the transistor loop gain
  at 5 mA, and model_pm_1ma is the model's own phase margin at 1 mA. The model's parameters
  come from block simulations of the same run.
- pass_headroom runs at slow_cold only, where the pass device needs the largest Vsg.
- newton_nbias, newton_gate and newton_vout compare the Newton operating point that the
  small-signal and DC rows start from with the state after the input ramp.
- lu_b_pass_stage is 0 because the pass stage has no N+ active outside its n-well.
- phase_margin and pm_code0 to pm_code2 are the margins with the devices as Magic extracts
  them, without the kit's gate overlap capacitance. With it restored the worst margin at
  code 3 (fast_hot, 1 mA, 110 C) is 56.58 deg against 58.62 deg, and the lowest of all codes
  (code 1, 0.2 mA, fast_hot, 110 C) 49.55 deg against 51.35 deg (``make overlap``,
  doc/overlap.txt); take the lower figures as the conservative ones.
- dropout is the input less the output at the load point where the output has fallen 1%
  below its regulated value at 10 mA. Between the pins it is 6 mV less.
- load_regulation and line_regulation are slopes between two Newton operating points: 1 and
  10 mA, and 1.62 and 1.98 V input (the larger of 10 mA and 1 mA).
- top_droop and top_output are droop and output_nominal again, on the flat rc-extracted top.
- model_ugf_code0 and model_pm_code0 compare the model with the transistors at code 0 and
  0.5 mA, where one tail unit runs the loop.
- ctrl_bench_failures and ctrl_reset_unknowns come from ldo_ctrl's RTL in Icarus,
  ctrl_outputs_from_flops from a Yosys synthesis of it, and the ctrl rows of route violations
  and slack from its routed layout (Modes, below).
- modes_function_tt, modes_function, ready_margin, ready_time and reset_excursion run the five
  extracted blocks with ldo_ctrl's RTL in d_cosim through the whole sequence (The whole
  circuit with its logic, below). ready_time includes the bench's 25 ns output delay of the
  logic.

``make datasheet`` rewrites the tables of this sheet from the last release runs in
``build/signoff/ldo``, ``build/signoff/top`` and ``build/signoff/core``, and names each run
and its commit from the record that ``make release`` wrote beside it.

.. characteristics: generated by scripts/datasheet_table.py, do not edit by hand

=========================  ===================  =========  ==================  =========  =======  ================  ====================================================  ====================================================
Row                        Limit                Min        Typ (tt)            Max        Unit     Status            Source                                                Run
=========================  ===================  =========  ==================  =========  =======  ================  ====================================================  ====================================================
function_tt                at most 100 mV       30.03      30.03               30.03      mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
function                   at most 100 mV       30.03      30.03               33.39      mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
phase_margin               at least 45 deg      58.62      63.46               80.97      deg      met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
ugf_ratio                  at most 1.5          1.016      1.019               1.026      none     met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
ugf_ratio_stretch          at most 1.3          1.016      1.019               1.026      none     met (stretch)     five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
droop                      at most 100 mV       28.41      28.41               29.82      mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
recovery                   at most 2 us         0.6794     0.8357              1.006      us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
output_error               -25 to 25 mV         -2.082     -1.955              0.8134     mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
startup_settle             at most 20 us        0          0                   2.132      us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
startup_peak               at most 1.32 V       1.205      1.223               1.231      V        met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
bias_startup_time          at most 20 us        0.0532     0.09219             0.09219    us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
bias_startup_current       at least 1 uA        3.832      5.008               7.049      uA       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
ground_current             at most 60 uA        35.26      35.26               35.26      uA       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
noise                      at most 150 nV/rtHz  11.28      11.52               12.32      nV/rtHz  met               five extracted blocks, estimate from .noise           `signoff run --release signoff/ldo.toml` on 017d022
psrr                       at least 30 dB       27.8       29.68               31.52      dB       missed (stretch)  five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
model_ugf                  at most 20 %         0.006532   0.04042             0.1087     %        met               model                                                 `signoff run --release signoff/ldo.toml` on 017d022
model_pm                   at most 8 deg        0.3365     0.3789              0.4442     deg      met               model                                                 `signoff run --release signoff/ldo.toml` on 017d022
off_current                at most 1 uA         0.0007196  0.0013              0.1805     uA       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
wakeup_settle_active       at most 10 us        1.174      2.58                4.488      us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
wakeup_peak_active         at most 1.32 V       1.213      1.217               1.23       V        met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
wakeup_settle_idle         at most 10 us        1.587      2.722               4.704      us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
wakeup_peak_idle           at most 1.32 V       1.228      1.241               1.263      V        met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
pm_code0                   at least 45 deg      52.67      57.8                82.97      deg      met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
pm_code1                   at least 45 deg      51.35      56.54               81.75      deg      met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
pm_code2                   at least 45 deg      58.55      63.36               81.93      deg      met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
ctrl_bench_failures        at most 0            0          0                   0          none     met               RTL in Icarus                                         `signoff run --release signoff/ldo.toml` on 017d022
ctrl_reset_unknowns        at most 0            0          0                   0          none     met               RTL in Icarus                                         `signoff run --release signoff/ldo.toml` on 017d022
ctrl_route_violations      at most 0            0          0                   0          none     met               routed ldo_ctrl (OpenROAD)                            `signoff run --release signoff/ldo.toml` on 017d022
ctrl_setup_slack_slow      at least 0 ns        14.8       14.8                14.8       ns       met               routed ldo_ctrl (OpenROAD)                            `signoff run --release signoff/ldo.toml` on 017d022
ctrl_hold_slack_slow       at least 0 ns        0.309      0.309               0.309      ns       met               routed ldo_ctrl (OpenROAD)                            `signoff run --release signoff/ldo.toml` on 017d022
ctrl_setup_slack_fast      at least 0 ns        15.38      15.38               15.38      ns       met               routed ldo_ctrl (OpenROAD)                            `signoff run --release signoff/ldo.toml` on 017d022
ctrl_hold_slack_fast       at least 0 ns        0.1        0.1                 0.1        ns       met               routed ldo_ctrl (OpenROAD)                            `signoff run --release signoff/ldo.toml` on 017d022
modes_function_tt          at most 100 mV       30.03      30.03               30.03      mV       met               five extracted blocks with ldo_ctrl's RTL in d_cosim  `signoff run --release signoff/ldo.toml` on 017d022
modes_function             at most 100 mV       29.8       30.03               33.39      mV       met               five extracted blocks with ldo_ctrl's RTL in d_cosim  `signoff run --release signoff/ldo.toml` on 017d022
ramp_undershoot            at least -0.1 V      -0.02527   -0.02527            -0.006083  V        met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
startup_headroom           at most 1.24 V       1.099      1.148               1.18       V        met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
pair_inversion             at most 0.1          0.06574    0.06574             0.06574    none     met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
pass_headroom              at most 1.07 V       0.9659     not measured at tt  0.9659     V        met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
static_load_conductance    at most 1 uS         0.06145    0.6203              0.6218     uS       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
newton_nbias               at most 2 mV         7.523e-09  6.267e-05           0.002626   mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
newton_gate                at most 2 mV         5.516e-08  5.965e-07           1.516e-05  mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
newton_vout                at most 2 mV         2.558e-07  9.814e-05           0.001889   mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
model_ugf_code0            at most 20 %         0.07053    0.1152              0.2042     %        met               model                                                 `signoff run --release signoff/ldo.toml` on 017d022
model_pm_code0             at most 8 deg        0.3279     0.3598              0.4353     deg      met               model                                                 `signoff run --release signoff/ldo.toml` on 017d022
model_pm_1ma               at least 45 deg      59.1       66.3                71.14      deg      met               model                                                 `signoff run --release signoff/ldo.toml` on 017d022
output_nominal             -25 to 25 mV         -1.219     -1.085              -1.083     mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
dropout                    at most 420 mV       227.7      240.1               260.4      mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
load_regulation            -2.77 to 2.77 mV/mA  -0.1101    -0.09747            -0.09747   mV/mA    met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
line_regulation            -69.4 to 69.4 mV/V   0.5104     0.5104              0.57       mV/V     met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
ugf_ratio_codes            at most 1.5          1.021      1.045               1.062      none     met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
droop_code0                at most 100 mV       43.79      45.86               53.77      mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
recovery_code0             at most 2 us         1.118      1.168               1.264      us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
droop_code1                at most 100 mV       33.89      34.58               39.22      mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
recovery_code1             at most 2 us         1.013      1.025               1.05       us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
droop_code2                at most 100 mV       32.31      32.31               34.93      mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
recovery_code2             at most 2 us         0.9996     1.01                1.028      us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
ground_current_code1       at most 25 uA        20.26      20.26               20.26      uA       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
ground_current_code2       at most 30 uA        25.26      25.26               25.26      uA       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
ground_current_code0       at most 20 uA        15.25      15.25               15.25      uA       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
code_change_excursion      at most 20 mV        2.046      2.691               3.906      mV       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
off_ramp_peak              at most 0.1 V        0.01689    0.02345             0.03563    V        met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
bias_ok_delay              at least 0 us        0.3066     0.4655              0.5067     us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
rewake_settle              at most 10 us        1.017      2.194               4.337      us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
rewake_peak                at most 1.32 V       1.223      1.235               1.244      V        met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
dvdd_loss_restart          at most 20 us        3.697      4.785               7.232      us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
startup_settle_nodvdd      at most 20 us        0          0.7376              3.567      us       met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
startup_peak_nodvdd        at most 1.32 V       1.202      1.213               1.234      V        met               five extracted blocks                                 `signoff run --release signoff/ldo.toml` on 017d022
ready_margin               at least 0 us        1.512      2.264               2.486      us       met               five extracted blocks with ldo_ctrl's RTL in d_cosim  `signoff run --release signoff/ldo.toml` on 017d022
ready_time                 at most 12 us        3.995      4.915               6.075      us       met               five extracted blocks with ldo_ctrl's RTL in d_cosim  `signoff run --release signoff/ldo.toml` on 017d022
reset_excursion            at most 100 mV       0.03023    0.08529             0.1433     mV       met               five extracted blocks with ldo_ctrl's RTL in d_cosim  `signoff run --release signoff/ldo.toml` on 017d022
ctrl_outputs_from_flops    at most 0            0          0                   0          none     met               RTL in Yosys                                          `signoff run --release signoff/ldo.toml` on 017d022
top_droop                  at most 100 mV       28.7       28.7                30.15      mV       met               flat rc-extracted top                                 `signoff run --release signoff/top.toml` on cae6bdf
top_output                 -25 to 25 mV         -1.228     -1.092              -1.09      mV       met               flat rc-extracted top                                 `signoff run --release signoff/top.toml` on cae6bdf
top_vdd_path               at most 0.5 Ohm      0.2787     0.2787              0.2787     Ohm      met               flat rc-extracted top                                 `signoff run --release signoff/top.toml` on cae6bdf
top_vout_path              at most 0.5 Ohm      0.233      0.233               0.233      Ohm      met               flat rc-extracted top                                 `signoff run --release signoff/top.toml` on cae6bdf
lu_b_ldo                   at most 20 um        8          8                   8          um       met               drawn GDS                                             `signoff run --release signoff/top.toml` on cae6bdf
wide_metal_ldo             at most 0            0          0                   0          none     met               drawn GDS                                             `signoff run --release signoff/top.toml` on cae6bdf
amplifier_gain             at least 45 dB       47.34      48.21               48.21      dB       met               extracted block (error_amp)                           `signoff run --release signoff/core.toml` on cae6bdf
tail_switch_drop           at most 10 mV        1.914      1.914               2.561      mV       met               extracted block (error_amp)                           `signoff run --release signoff/core.toml` on cae6bdf
bias_branch_current        3.5 to 8 uA          3.832      5.008               7.049      uA       met               extracted block (ptat_bias)                           `signoff run --release signoff/core.toml` on cae6bdf
startup_idle_current       at most 1 uA         0.1393     0.2023              0.2465     uA       met               extracted block (bias_startup)                        `signoff run --release signoff/core.toml` on cae6bdf
startup_sense_released     at most 200 mV       2.195      3.637               5.412      mV       met               extracted block (bias_startup)                        `signoff run --release signoff/core.toml` on cae6bdf
pass_vsg                   at most 1.07 V       0.7299     0.8645              0.9658     V        met               extracted block (pass_stage)                          `signoff run --release signoff/core.toml` on cae6bdf
level_shift_edge           at most 20 ns        3.826      4.544               6.197      ns       met               extracted block (level_shift)                         `signoff run --release signoff/core.toml` on cae6bdf
level_shift_static_low     at most 100 nA       0.0009554  0.04934             1.198      nA       met               extracted block (level_shift)                         `signoff run --release signoff/core.toml` on cae6bdf
level_shift_static_high    at most 100 nA       0.0006096  0.04938             1.223      nA       met               extracted block (level_shift)                         `signoff run --release signoff/core.toml` on cae6bdf
level_shift_static_lost    at most 100 nA       0.01132    0.01472             0.2654     nA       met               extracted block (level_shift)                         `signoff run --release signoff/core.toml` on cae6bdf
level_shift_static_nodvdd  at most 100 nA       5.811e-06  0.0007637           0.2649     nA       met               extracted block (level_shift)                         `signoff run --release signoff/core.toml` on cae6bdf
lu_b_error_amp             at most 20 um        7.5        7.5                 7.5        um       met               drawn GDS                                             `signoff run --release signoff/core.toml` on cae6bdf
lu_b_ptat_bias             at most 20 um        8          8                   8          um       met               drawn GDS                                             `signoff run --release signoff/core.toml` on cae6bdf
lu_b_bias_startup          at most 20 um        7.5        7.5                 7.5        um       met               drawn GDS                                             `signoff run --release signoff/core.toml` on cae6bdf
lu_b_pass_stage            at most 20 um        0          0                   0          um       met               drawn GDS                                             `signoff run --release signoff/core.toml` on cae6bdf
wide_metal_error_amp       at most 0            0          0                   0          none     met               drawn GDS                                             `signoff run --release signoff/core.toml` on cae6bdf
wide_metal_ptat_bias       at most 0            0          0                   0          none     met               drawn GDS                                             `signoff run --release signoff/core.toml` on cae6bdf
wide_metal_bias_startup    at most 0            0          0                   0          none     met               drawn GDS                                             `signoff run --release signoff/core.toml` on cae6bdf
wide_metal_pass_stage      at most 0            0          0                   0          none     met               drawn GDS                                             `signoff run --release signoff/core.toml` on cae6bdf
lu_b_level_shift           at most 20 um        5          5                   5          um       met               drawn GDS                                             `signoff run --release signoff/core.toml` on cae6bdf
wide_metal_level_shift     at most 0            0          0                   0          none     met               drawn GDS                                             `signoff run --release signoff/core.toml` on cae6bdf
=========================  ===================  =========  ==================  =========  =======  ================  ====================================================  ====================================================

.. characteristics: end

Curves
------

The curves come from ``make plots`` (``scripts/plots.py``), which reads the waveforms that
the benches leave in the sign-off run's folders.

.. figure:: load_step.png

   Load step of 1 to 10 mA and back at the three corners (load_step, ``signoff run --release signoff/ldo.toml`` at 017d022).

The droop is 28 to 30 mV and the output is back within 10 mV of its final value in 0.7 to 1.0 us.

.. figure:: loop_gain.png

   Loop gain at 1, 5 and 10 mA at tt and 27 C, and at fast_hot, 1 mA and 110 C (loop_gain, ``signoff run --release signoff/ldo.toml`` at 017d022).

The light load is the hard case for stability, because the pass device's gm and with it the
second pole drop with the current. The worst phase margin at code 3 is 58.6 deg, at fast_hot,
1 mA and 110 C, with the devices as Magic extracts them. With the kit's gate overlap
capacitance put back it is 56.58 deg (``make overlap``), the conservative figure; at code 1
and 0.2 mA it is 49.55 deg. At tt the unity-gain frequency is 2.9 to 3.0 MHz at every load, and over the corners
and temperatures it spans 2.4 to 3.8 MHz.

.. figure:: psrr.png

   Supply rejection at 5 mA at the three corners, 30 dB dashed (psrr, ``signoff run --release signoff/ldo.toml`` at 017d022).

Below 1 kHz the loop rejects 63 to 77 dB of the supply. From there the rejection falls by
20 dB a decade with the loop gain and reaches its lowest, about -1 dB, near 8 MHz, above the
unity-gain frequency. There the output follows the input with a little peaking. Above that the
200 pF takes over.

.. figure:: startup.png

   Start-up from the 10 us input ramp at 1 mA (dashed) and 10 mA, input in light lines (startup, ``signoff run --release signoff/ldo.toml`` at 017d022).

The start-up cell holds the pass gate at vdd until the bias runs, so vout stays near 0 V while
the input rises. The output then rises to 1.2 V in 0.5 to 1.2 us, 7 to 12 us after the input
starts, so at slow_cold it settles 2.1 us after the ramp ends. The highest output is 1.231 V
(fast_hot, 1 mA).

.. figure:: noise.png

   Output noise density at 5 mA from 100 Hz to 10 MHz at the three corners, 150 nV/rtHz at
   100 kHz dashed (noise, ``signoff run --release signoff/ldo.toml`` at 017d022).

The spectrum is ngspice's .noise estimate at the Newton operating point. It falls from 112 to
127 nV/rtHz at 100 Hz, in the devices' 1/f region, to about 11 nV/rtHz from 30 kHz to
1 MHz, and rolls off above the unity-gain frequency, where the 200 pF takes over.

.. figure:: core_layout.png

   The five blocks as drawn by the layout scripts (``make layout-picture`` at 7d8f684).

The next two plots come from the loop model's sweep (``make model-sweep`` on 6aa2395), which
runs the model with block simulations at twelve junction temperatures, at each corner, once with
the PTAT bias and once with a fixed 5 uA in its place. Lines are the model and points the
transistor benches of ``signoff run --release signoff/ldo.toml`` at 017d022. The design notes
discuss both.

.. figure:: ugf_vs_temp.png

   Unity-gain frequency at 5 mA against junction temperature, PTAT and fixed bias (loop model,
   ``make model-sweep`` on 6aa2395; points from ugf_temp and loop_gain).

With the PTAT bias the unity-gain frequency moves by 1.7 to 2.5% from -20 to 110 C at each
corner. With a fixed bias it would fall by a factor of 1.43.

.. figure:: droop_vs_temp.png

   Droop of the 1 to 10 mA step against junction temperature and against load (loop model,
   ``make model-sweep`` on 6aa2395; points from load_step).

The droop still grows with temperature, by about 1.3 times from -20 to 110 C with the PTAT
bias (1.65 with a fixed bias), because the hot pass device needs a larger gate swing for the
same step. With the PTAT bias it stays below 38 mV everywhere, against the limit of 100 mV.
The model reads 3.5% below the transistors.

Modes
-----

The tile's power controller does not drive pd and the shed pins itself. It asks for the rail
with en_req and for a load range with range_req, and waits for ready. ldo_ctrl, a small
macro of the kit's standard cells in the always-on domain, turns those requests into the
regulator's controls. It always wakes the regulator at code 3, counts 3 us of running bias
from bias_ok before it raises ready, and only then steps the code down, one step a
microsecond. So a tile should draw its load only once ready is high, and may change
range_req at any time.

===============  =========  ===========================================================
Port             Direction  Description
===============  =========  ===========================================================
clk              input      50 MHz, from the always-on domain
rst_n            input      active low; asserted at once, released on the clock
en_req           input      high asks for the rail, low for a power-down
range_req[1:0]   input      the load-range code the tile asks for (3 after reset)
bias_ok          input      from the regulator's bias_ok pin
pd               output     to the regulator's pd pin
shed[2:0]        output     to the regulator's shed2, shed1 and shed0 pins
ready            output     high while the rail is within 2% and may be loaded
===============  =========  ===========================================================

Every input passes a two-flop synchroniser, so en_req, range_req and bias_ok may change at
any time. A range_req is taken once two successive samples agree. Reset is the inactive state
(pd 0, shed 000, ready 0), so a reset never takes the rail away; only en_req low after reset
powers the regulator down. The timing at the ports, in cycles of the 50 MHz clock:

=================================  ==========================================================
Event                              Response at 50 MHz
=================================  ==========================================================
bias_ok rises                      ready 151 to 152 cycles later (synchroniser and count)
ready rises                        shed's first step 2 cycles later, then one a microsecond
range_req changes while ready      shed's first step within 55 cycles, then one a microsecond
en_req falls                       ready low 2 to 3 cycles later, pd high 2 cycles after that
pd rises                           held at least 25 cycles (0.5 us)
en_req rises with pd high          pd low 2 to 3 cycles later, once the 25 cycles are over
bias_ok falls while ready          ready low 2 to 3 cycles later, shed back to 000
rst_n falls                        pd 0, shed 000, ready 0 at once
=================================  ==========================================================

.. figure:: wakeup.png

   Wake-up from pd falling, at code 3 and 1 mA and into code 0 at 0.1 mA, bias_ok dotted
   (wakeup, ``signoff run --release signoff/ldo.toml`` at 017d022).

The wakeup bench drives pd and the shed pins as ldo_ctrl does. bias_ok rises 0.38 to 0.51 us
after the bias runs, and the output settles 1.2 to 4.7 us after pd falls, well inside the
count, so ready always comes after the output has settled.

.. figure:: code_change.png

   The load-range code stepped from 3 to 0 and back at 1 mA, one step a microsecond
   (code_change, ``signoff run --release signoff/ldo.toml`` at 017d022).

Each step moves the output by 4 mV at most, so ready stays high through a range change.

Each code serves its own load range. The table gives each code's unity-gain frequency over
temperature and the corners, and the worst phase margin, droop and ground current over its
range, all on the five extracted blocks.

.. codes: generated by scripts/datasheet_table.py, do not edit by hand

From `signoff run --release signoff/ldo.toml` on 017d022, five extracted blocks:

====  ===========  ===========================================================  ===================================  ====================  =====================
Code  Load range   Unity-gain frequency (MHz)                                   Lowest phase margin                  Largest droop         Ground current
====  ===========  ===========================================================  ===================================  ====================  =====================
3     1 to 10 mA   2.41 (slow_cold, 110 C) to 3.82 (fast_hot, -20 C) at 5 mA    58.62 deg (fast_hot, 1 mA, 110 C)    29.82 mV (slow_cold)  35.26 uA (tt, 1 mA)
2     0.5 to 5 mA  1.47 (slow_cold, 110 C) to 2.30 (fast_hot, -20 C) at 0.5 mA  58.55 deg (fast_hot, 0.5 mA, 110 C)  34.93 mV (fast_hot)   25.26 uA (tt, 0.5 mA)
1     0.2 to 2 mA  1.02 (slow_cold, 110 C) to 1.62 (fast_hot, -20 C) at 0.5 mA  51.35 deg (fast_hot, 0.2 mA, 110 C)  39.22 mV (fast_hot)   20.26 uA (tt, 0.2 mA)
0     0.1 to 1 mA  0.53 (slow_cold, 110 C) to 0.85 (fast_hot, -20 C) at 0.5 mA  52.67 deg (fast_hot, 0.1 mA, 110 C)  53.77 mV (fast_hot)   15.25 uA (tt, 0.1 mA)
====  ===========  ===========================================================  ===================================  ====================  =====================

.. codes: end

Powered down, the vdd and dvdd pins draw off_current together (the table above), with the
output pulled to 0 V by the load.

ldo_ctrl goes through the kit's stock OpenROAD flow (``flow/ctrl_flow.sh``), and its slack is
read one corner at a time with a 5% derate:

.. logic: generated by scripts/datasheet_table.py, do not edit by hand

==============================================================  =====  ===================================================
Figure                                                          Value  Run
==============================================================  =====  ===================================================
standard cells, clock and port buffers included, fill excluded  258    `signoff run --release signoff/ldo.toml` on 017d022
standard cells with fill                                        1664   `signoff run --release signoff/ldo.toml` on 017d022
die area (um2), the platform's ring margin included             17515  `signoff run --release signoff/ldo.toml` on 017d022
core area (um2)                                                 9163   `signoff run --release signoff/ldo.toml` on 017d022
cell area over core area (%)                                    45.8   `signoff run --release signoff/ldo.toml` on 017d022
violations after detailed routing                               0      `signoff run --release signoff/ldo.toml` on 017d022
worst setup slack, slow corner, 5% derate (ns)                  14.80  `signoff run --release signoff/ldo.toml` on 017d022
worst hold slack, slow corner, 5% derate (ns)                   0.31   `signoff run --release signoff/ldo.toml` on 017d022
worst setup slack, fast corner, 5% derate (ns)                  15.38  `signoff run --release signoff/ldo.toml` on 017d022
worst hold slack, fast corner, 5% derate (ns)                   0.10   `signoff run --release signoff/ldo.toml` on 017d022
==============================================================  =====  ===================================================

.. logic: end

ldo_ctrl is a macro of its own. It sits in the always-on domain beside ldo, which holds no
standard cell. pd, shed0 to shed2 and bias_ok run between the two, to the pins on ldo's bottom
edge beside dvdd.

The whole circuit with its logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: modes_function.png

   The five extracted blocks driven by ldo_ctrl's RTL through the whole sequence, the logic's
   signals at tt (modes_function, ``signoff run --release signoff/ldo.toml`` at 017d022).

modes_function runs ldo_ctrl's RTL in d_cosim under Icarus beside the five extracted blocks,
with the logic's outputs reaching the pins through 1 ns edges and 1 kOhm at dvdd level, as a
standard cell's would. dvdd is up from the start, rst_n is released at 1 us with en_req high
and range_req at 0, and vdd ramps from 4 to 14 us at 1 mA. The logic counts while bias_ok is
high, raises ready and steps the code down to 0. range_req goes to 3 at 24 us, the load steps
from 1 to 10 mA and back at 29 and 35 us, en_req falls at 40 us and rises at 45 us, and dvdd
is lost from 59 to 65 us with rst_n low from 58 to 67 us.

While ready is high the output stays within 33.39 mV of 1.2 V (slow_cold, at the load step).
ready rises 1.51 us or more after the output is within 2%, and 4.00 to 6.08 us after en_req
at the code-3 wake-up. Through dvdd's loss and the reset the output moves by 0.14 mV at most,
because reset leaves pd and the shed pins low and the regulator at code 3.

Open items
----------

One item is open (``signoff/pending``): the psrr stretch row is missed at tt and slow_cold as
the table shows. It is a stretch row and gates nothing.
