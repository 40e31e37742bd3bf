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
    pass gate      5 uA a branch      tail 25 uA          from gate to vout
      |  nbias        |                 |  out = gate       |
      +-------------->+------ nbias --->+------------------>+------ vout --> 200 pF, 1 to 10 mA
                                        ^                                |
                                        +---------- vsense <-------------+  (Kelvin sense at the load)

The top level is ``cells/ldo.spice``. All four blocks are drawn (``layout/core.py``). The top
cell, which places them and wires them together, is not drawn yet, so the 0.5 Ohm from the
pass stage to the output pin is still an estimate in ``cells/ldo.spice``.

Pins
----

======  =========  ====================================================
Pin     Direction  Description
======  =========  ====================================================
vdd     supply     input, 1.62 to 1.98 V
vout    output     regulated 1.2 V at the load point
vsense  input      Kelvin sense, tied to vout at the load
vref    input      1.2 V reference, present whenever vdd is
vss     supply     ground
======  =========  ====================================================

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
(``signoff/ldo.limits.toml``, ``signoff/ldo.toml`` and ``signoff/core.toml``). Min and Max are
the smallest and largest value at the three corners over the row's loads, temperatures and
supplies. Typ is the value at tt, and where the row has several conditions at tt it is the
one closest to the limit. Status compares the worst value with the limit. A stretch row is
printed but gates nothing.

The Source column says what was simulated. "extracted (ptat_bias, bias_startup, error_amp,
pass_stage)" is the whole regulator with all four blocks as Magic extracts them from the GDS
(devices and wiring capacitance, no resistance). The rows of the drawn blocks alone run on one
extracted block, and "drawn GDS" rows are measured on the layout by our own scripts. The
model rows compare the Python loop model, built from block simulations of the same extracted
netlist, with the transistors.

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

``make datasheet`` rewrites the table from ``build/signoff/ldo`` and ``build/signoff/core``.
After a new sign-off run, give its command and commit (``make datasheet LDO_COMMIT=...``).

.. characteristics: generated by scripts/datasheet_table.py, do not edit by hand

=======================  ===================  =========  ==================  =========  =======  ================  ================================================================================  ==================================================
Row                      Limit                Min        Typ (tt)            Max        Unit     Status            Source                                                                            Run
=======================  ===================  =========  ==================  =========  =======  ================  ================================================================================  ==================================================
function_tt              at most 100 mV       30.04      30.04               30.04      mV       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
function                 at most 100 mV       30.01      30.04               33.41      mV       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
phase_margin             at least 45 deg      58.64      63.47               80.97      deg      met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
ugf_ratio                at most 1.5          1.016      1.019               1.026      none     met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
ugf_ratio_stretch        at most 1.3          1.016      1.019               1.026      none     met (stretch)     extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
droop                    at most 100 mV       28.38      28.38               29.8       mV       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
recovery                 at most 2 us         0.6793     0.8355              1.006      us       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
output_error             -25 to 25 mV         -2.123     -1.998              0.9587     mV       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
startup_settle           at most 20 us        0          0                   2.101      us       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
startup_peak             at most 1.32 V       1.206      1.224               1.231      V        met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
bias_startup_time        at most 20 us        0          0.09892             0.09892    us       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
bias_startup_current     at least 1 uA        3.832      5.008               7.049      uA       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
ground_current           at most 60 uA        35.26      35.26               35.26      uA       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
noise                    at most 150 nV/rtHz  11.28      11.52               12.32      nV/rtHz  met               extracted (ptat_bias, bias_startup, error_amp, pass_stage), estimate from .noise  signoff run --release signoff/ldo.toml at 74857ac
psrr                     at least 30 dB       27.8       29.69               31.52      dB       missed (stretch)  extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
model_ugf                at most 20 %         0.0163     0.04562             0.1091     %        met               model                                                                             signoff run --release signoff/ldo.toml at 74857ac
model_pm                 at most 8 deg        0.3493     0.384               0.44       deg      met               model                                                                             signoff run --release signoff/ldo.toml at 74857ac
ramp_undershoot          at least -0.1 V      -0.02528   -0.02528            -0.005903  V        met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
startup_headroom         at most 1.24 V       1.099      1.148               1.18       V        met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
pair_inversion           at most 0.1          0.06574    0.06574             0.06574    none     met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
pass_headroom            at most 1.07 V       0.9659     not measured at tt  0.9659     V        met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
static_load_conductance  at most 1 uS         0.06145    0.6203              0.6218     uS       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
newton_nbias             at most 2 mV         2.42e-07   6.254e-05           0.002626   mV       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
newton_gate              at most 2 mV         4.823e-09  3.007e-08           1.331e-06  mV       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
newton_vout              at most 2 mV         5.501e-07  6.29e-06            5.754e-05  mV       met               extracted (ptat_bias, bias_startup, error_amp, pass_stage)                        signoff run --release signoff/ldo.toml at 74857ac
model_pm_1ma             at least 45 deg      59.12      66.32               71.17      deg      met               model                                                                             signoff run --release signoff/ldo.toml at 74857ac
amplifier_gain           at least 45 dB       47.34      48.21               48.21      dB       met               extracted (error_amp)                                                             signoff run --release signoff/core.toml at 74857ac
bias_branch_current      3.5 to 8 uA          3.832      5.008               7.049      uA       met               extracted (ptat_bias)                                                             signoff run --release signoff/core.toml at 74857ac
startup_idle_current     at most 1 uA         0.1399     0.2031              0.2469     uA       met               extracted (bias_startup)                                                          signoff run --release signoff/core.toml at 74857ac
startup_sense_released   at most 200 mV       2.206      3.654               5.434      mV       met               extracted (bias_startup)                                                          signoff run --release signoff/core.toml at 74857ac
pass_vsg                 at most 1.07 V       0.7299     0.8645              0.9658     V        met               extracted (pass_stage)                                                            signoff run --release signoff/core.toml at 74857ac
lu_b_error_amp           at most 20 um        7.5        7.5                 7.5        um       met               drawn GDS                                                                         signoff run --release signoff/core.toml at 74857ac
lu_b_ptat_bias           at most 20 um        7.5        7.5                 7.5        um       met               drawn GDS                                                                         signoff run --release signoff/core.toml at 74857ac
lu_b_bias_startup        at most 20 um        7.5        7.5                 7.5        um       met               drawn GDS                                                                         signoff run --release signoff/core.toml at 74857ac
lu_b_pass_stage          at most 20 um        0          0                   0          um       met               drawn GDS                                                                         signoff run --release signoff/core.toml at 74857ac
wide_metal_error_amp     at most 0            0          0                   0          none     met               drawn GDS                                                                         signoff run --release signoff/core.toml at 74857ac
wide_metal_ptat_bias     at most 0            0          0                   0          none     met               drawn GDS                                                                         signoff run --release signoff/core.toml at 74857ac
wide_metal_bias_startup  at most 0            0          0                   0          none     met               drawn GDS                                                                         signoff run --release signoff/core.toml at 74857ac
wide_metal_pass_stage    at most 0            0          0                   0          none     met               drawn GDS                                                                         signoff run --release signoff/core.toml at 74857ac
=======================  ===================  =========  ==================  =========  =======  ================  ================================================================================  ==================================================

.. characteristics: end

Curves
------

The curves come from ``make plots`` (``scripts/plots.py``), which reads the waveforms that
the benches leave in the sign-off run's folders.

.. figure:: load_step.png

   Load step of 1 to 10 mA and back at the three corners (load_step, ``signoff run --release signoff/ldo.toml`` at 74857ac).

The droop is 28 to 30 mV and the output is back within 10 mV of its final value in 0.7 to 1.0 us.

.. figure:: loop_gain.png

   Loop gain at 1, 5 and 10 mA at tt and 27 C, and at fast_hot, 1 mA and 110 C (loop_gain, ``signoff run --release signoff/ldo.toml`` at 74857ac).

The light load is the hard case for stability, because the pass device's gm and with it the
second pole drop with the current. The worst phase margin is 58.6 deg, at fast_hot, 1 mA and
110 C. At tt the unity-gain frequency is 2.9 to 3.0 MHz at every load, and over the corners
and temperatures it spans 2.4 to 3.8 MHz.

.. figure:: psrr.png

   Supply rejection at 5 mA at the three corners, 30 dB dashed (psrr, ``signoff run --release signoff/ldo.toml`` at 74857ac).

Below 1 kHz the loop rejects 63 to 77 dB of the supply. From there the rejection falls by
20 dB a decade with the loop gain and reaches its lowest, about -1 dB, near 8 MHz, above the
unity-gain frequency. There the output follows the input with a little peaking. Above that the
200 pF takes over.

.. figure:: startup.png

   Start-up from the 10 us input ramp at 1 mA (dashed) and 10 mA, input in light lines (startup, ``signoff run --release signoff/ldo.toml`` at 74857ac).

The start-up cell holds the pass gate at vdd until the bias runs, so vout stays near 0 V while
the input rises. The output then rises to 1.2 V in 0.5 to 1.2 us, 7 to 12 us after the input
starts, so at slow_cold it settles 2.1 us after the ramp ends. The highest output is 1.231 V
(fast_hot, 1 mA).

.. figure:: core_layout.png

   The four blocks as drawn by ``layout/core.py`` (``make layout-picture`` at 74857ac).

The next two plots come from the loop model's sweep (``make model-sweep`` on 6984665), which
runs the model with block simulations at twelve junction temperatures, at each corner, once with
the PTAT bias and once with a fixed 5 uA in its place. Lines are the model and points the
transistor benches of ``signoff run --release signoff/ldo.toml`` at 74857ac. The design notes
discuss both.

.. figure:: ugf_vs_temp.png

   Unity-gain frequency at 5 mA against junction temperature, PTAT and fixed bias (loop model,
   ``make model-sweep`` on 6984665; points from ugf_temp and loop_gain).

With the PTAT bias the unity-gain frequency moves by 1.7 to 2.5% from -20 to 110 C at each
corner. With a fixed bias it would fall by a factor of 1.43.

.. figure:: droop_vs_temp.png

   Droop of the 1 to 10 mA step against junction temperature and against load (loop model,
   ``make model-sweep`` on 6984665; points from load_step).

The droop still grows with temperature, by about 1.3 times from -20 to 110 C with the PTAT
bias (1.65 with a fixed bias), because the hot pass device needs a larger gate swing for the
same step. With the PTAT bias it stays below 38 mV everywhere, against the limit of 100 mV.
The model reads 3.5% below the transistors.

Not in this release
-------------------

This release has no logic, trim or power-down. It therefore has no logic testbench, reset
test, OpenROAD flow or logic fault. A digital load-current trim and a power-down with a
defined wake-up follow in a later release.

Two items are still open (``signoff/pending``). The psrr stretch row is missed at tt and
slow_cold as the table shows. It is a stretch row and gates nothing. The top cell, with its
LEF and symbol, is not drawn yet.

bias_startup and pass_stage are not drawn, so there is no GDS of the whole regulator yet.
