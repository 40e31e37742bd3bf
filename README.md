# Capless 1.2 V LDO on IHP SG13G2

This IP block is a capless low-dropout regulator that feeds the 1.2 V rail of one accelerator
tile. It takes a 1.62 to 1.98 V input and delivers 1 to 10 mA into the tile's 200 pF of
decoupling, with no off-chip capacitor, from -20 to 110 C. Every device is an sg13_hv device
of the IHP SG13G2 kit.

The loop is a two-stage Miller regulator. What sets it apart is that its bandwidth stays flat
over temperature. A PTAT beta-multiplier bias sets the tail current of an error amplifier whose
input pair runs in weak inversion, so the pair's transconductance is
gm_ea = (m/2) ln K / (n_pair R). The kT/q of the bias current cancels the kT/q of the
weak-inversion pair, and what is left follows the rppd resistor, the MIM capacitor and the
pair's slope factor. The unity-gain frequency gm_ea/Cc moves by 2 to 3% from -20 to 110 C at
every process corner. With a fixed bias current it would follow 1/T and move by 383/253, a
factor of 1.51, over the same range.

```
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
```

Release 2 adds two modes, both driven from the tile's logic at dvdd level. pd powers the
regulator down: the bias stops, the start-up holds sense at vss, and the pass gate is pulled
to vdd. The load-range code sheds tail units of the error amplifier, so a light load keeps
its phase margin at a lower unity-gain frequency:

| Code | shed2 shed1 shed0 | Tail units | Tail at tt | Use |
|---|---|---|---|---|
| 3 | 0 0 0 | 5 | 25 uA | 1 to 10 mA, the release-1 loop |
| 2 | 0 0 1 | 3 | 15 uA | 0.5 to 5 mA |
| 1 | 0 1 1 | 2 | 10 uA | 0.2 to 2 mA |
| 0 | 1 1 1 | 1 | 5 uA | idle, 0.1 to 1 mA |

Every control is active high and inactive at 0 V, so with every control low, or with dvdd at
0 V at any time, the regulator is the release-1 design at code 3. bias_ok is high while the
bias runs and pd is low.

The tile's power controller does not drive these pins itself. The control logic ldo_ctrl
(`rtl/ldo_ctrl.sv`, SystemVerilog on the kit's standard cells, its own macro in the always-on
domain) takes its requests and drives pd and the shed pins. It always wakes the regulator at
code 3, raises ready once bias_ok has been high for 150 cycles of its 50 MHz clock (3 us),
and then steps the code to the one asked for, one step a microsecond. A power-down request
drops ready at once and raises pd two cycles later, for at least 25 cycles. Reset is the
inactive state (pd 0, shed 000, ready 0), so a reset never takes the rail away.

| Port of ldo_ctrl | Direction | Description |
|---|---|---|
| clk | input | 50 MHz |
| rst_n | input | asynchronous assert, synchronous release |
| en_req | input | high asks for the rail, low for a power-down |
| range_req[1:0] | input | the load-range code asked for |
| bias_ok | input | from the regulator |
| pd, shed[2:0] | output | to the regulator's pd and shed2..shed0 |
| ready | output | high while the rail is within 2% and may be loaded |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | input, 1.62 to 1.98 V |
| vout | output | regulated 1.2 V at the load point |
| vsense | input | Kelvin sense, tied to vout at the load |
| vref | input | 1.2 V reference, present whenever vdd is |
| vss | supply | ground |
| dvdd | supply | logic supply, 1.08 to 1.32 V, or 0 V (absent) |
| pd | input | power-down, active high at dvdd level |
| shed0, shed1, shed2 | input | load-range code, active high at dvdd level: shed0 sheds 2 tail units, shed1 and shed2 one each |
| bias_ok | output | dvdd level, high while the bias runs and pd is low |

The top level is `cells/ldo.spice`. The five blocks are one subcircuit a file in `cells/`,
with the reason for each size beside the device. pass_stage's vss is the ptap1 ring round the
drawn cell. The gm/ID tables behind the sizes come from `make gmid` (sweep deck
`gmid/sweep.sp`, script `gmid/gmid.py`), and `doc/gmid_current_density.png` is its plot of
gm/ID against current density at tt.

All five blocks are drawn by one script a cell in `layout/` (`make layout` runs `layout/draw.py`, GDS in `build/gds`, never
committed). In error_amp the input pair sits in two common-centroid rows and the mirror in
its own n-well ringed by ntap1; the tail row keeps its common centroid and dummies, and the
three tail switches sit beside the lower pair row. ptat_bias has its bias array 3 by 3 with M1 in the centre.
Both have dummies at the row ends and ptap1 strips between the NMOS rows. pass_stage is the
4000 um pass device in four rows of 10 um fingers with ntap1 strips between them, its buses
on Metal3 to Metal5 sized for 10 mA, and Cc as a 2 by 4 array of cap_cmim. bias_startup is
one small cell with its PMOS in their own n-well. level_shift has its four channels side by
side and a fifth slice with the detector of dvdd absent and the bias_ok down-shifter, between
dvdd's n-well below and vdd's above. The top cell ldo places the five blocks as
subcells with straight wires: the pass gate on one vertical Metal4 line from the amplifier,
away from vout; nbias, vsense and vref on Metal4, vsense on its own from its pin to the
amplifier; pd_h, pd_b and shed0_b to shed2_b on Metal5 tracks between the bias row and
error_amp; vdd, vout and vss on TopMetal1, each 10 mA path within 0.3 Ohm. dvdd (Metal2),
pd, shed0 to shed2 and bias_ok (Metal3) are pins on the bottom edge. The pictures
below are made from the GDS by `make layout-picture`.

![Drawn blocks](doc/core_layout.png)

![The top cell ldo](doc/ldo_layout.png)

## Views

| View | Where | Made by |
|---|---|---|
| SPICE netlists | `cells/ldo.spice` (top) and one file a block in `cells/` | written by hand |
| layout scripts | `layout/draw.py` with one file a cell (`layout/error_amp.py` ... `layout/ldo.py`) and the shared helpers `layout/rows.py` | written by hand |
| GDS | `build/gds/*.gds`, built and never committed | `make layout` |
| LEF | `lef/ldo.lef`, pins on TopMetal1, Metal4, Metal3 and Metal2, everything else OBS | `make lef` (Magic, `layout/lef.tcl`) |
| symbol | `cells/ldo.sym`, xschem, the eleven pins in the schematic's order | written by hand |
| control logic | `rtl/ldo_ctrl.sv`, with its testbench `benches/ctrl_bench.sv` around the behavioural regulator `benches/regulator_model.sv`, its reset test `benches/ctrl_reset.sv` (both run by `benches/icarus.sh`), the check that every output comes from a flop `benches/ctrl_outputs.sh` (Yosys), and the wrapper `benches/ldo_ctrl_cosim.sv` that modes_function runs in d_cosim | written by hand |
| logic layout | `flow/ctrl_flow.sh` with `flow/config.mk`, `flow/constraint.sdc` and three short Tcl hooks; GDS and database in the run folder, never committed | the kit's stock OpenROAD flow (`make ctrl-flow`) |
| datasheet | `doc/datasheet.rst` | written by hand; its tables by `make datasheet` |

The loop model (`model/ldo_model.py`, on python-control) is the two-stage Miller loop with its
right-half-plane zero and the amplifier's pole and zero, fitted to its own transadmittance. The `model` bench of `signoff/ldo.toml`
(`model/bench.py`) takes every parameter from block simulations of the run's own cells at the
run's corner and load-range code: pass_stage alone at four loads across the code's range
(1, 2, 5 and 10 mA at code 3; 0.1, 0.2, 0.5 and 1 mA at code 0), and error_amp alone on its
own bias, with the code's tail groups switched, at each of those gate voltages. It runs the
transistor loop gain at the row's load on the same netlist and prints how far the model lies
from it: at 5 mA and code 3 for the specification's rows, and at 0.5 mA and code 0 for rows
of our own. The model also ramps its own closed loop through a step across the code's range
for the droop. `make model-sweep` runs the model alone from -20 to 110 C at each corner and
every code with the PTAT bias, and at code 3 with a fixed 5 uA in its place. Its table is
`doc/model_sweep.csv`, and the design notes discuss it.

![Unity-gain frequency against temperature](doc/ugf_vs_temp.png)

The plot comes from `make model-sweep` on commit 6aa2395, with transistor points from
`signoff run --release signoff/ldo.toml` on 017d022. At 5 mA the model's unity-gain frequency
moves by a factor of 1.016 to 1.025 over the range with the PTAT bias, and by 1.43 with the
fixed bias. At 0.5 mA and the smaller codes it moves by 1.021 to 1.061
(`doc/ugf_codes_vs_temp.png`).

## Results

Three sign-off configurations hold the results, each with its table below. Each table begins
with the release run that made it, read from the record that `make release` wrote beside the
run. `signoff/ldo.toml` simulates the whole regulator with all five blocks as Magic extracts
them from the drawn GDS (devices and wiring capacitance, no resistance, no wiring between the
blocks), and holds every locked row. signoff's own console and values.csv label those figures
"configured" once every cell has its layout key, though the decks read the extracted netlists
that signoff writes in build/signoff/ldo/netlists; the Netlist column names the five blocks.
The model rows compare the loop model, built from block simulations of that same netlist,
with its transistor loop gain. Each row gives the worst value at each corner over the row's
loads, temperatures and supplies, and the bench and condition of the worst case. `make
results` rewrites the three tables from the last release runs.

<!-- results: generated by scripts/results_table.py, do not edit by hand -->
From `signoff run --release signoff/ldo.toml` on 017d022, which ended in SIGNOFF PASS ldo: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals.

| Row | Limit | tt | slow_cold | fast_hot | Status | Worst case (bench, condition) | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt | at most 100 mV | 30.03 |  |  | met | function, tt | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| function | at most 100 mV | 30.03 | 33.39 | 30.04 | met | function, slow_cold | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| phase_margin | at least 45 deg | 63.46 | 67.42 | 58.62 | met | loop_gain, fast_hot iload=0.001 temp=110 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| ugf_ratio | at most 1.5 | 1.019 | 1.016 | 1.026 | met | ugf_temp, fast_hot iload=0.005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| ugf_ratio_stretch | at most 1.3 | 1.019 | 1.016 | 1.026 | met (stretch) | ugf_temp, fast_hot iload=0.005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| droop | at most 100 mV | 28.41 | 29.82 | 29.76 | met | load_step, slow_cold | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| recovery | at most 2 us | 0.8357 | 1.006 | 0.6794 | met | load_step, slow_cold | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| output_error | -25 to 25 mV | -1.955 | -1.956 | -2.082 | met | dc_error, fast_hot iload=0.01 vdd=1.62, 3sigma of 30 samples | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| startup_settle | at most 20 us | 0 | 2.132 | 0 | met | startup, slow_cold iload=0.01 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| startup_peak | at most 1.32 V | 1.223 | 1.213 | 1.231 | met | startup, fast_hot iload=0.001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| bias_startup_time | at most 20 us | 0.09219 | 0.07904 | 0.0532 | met | bias_startup, tt | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| bias_startup_current | at least 1 uA | 5.008 | 3.832 | 7.049 | met | bias_startup, slow_cold | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| ground_current | at most 60 uA | 35.26 |  |  | met | ground_current, tt iload=0.001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| noise | at most 150 nV/rtHz | 11.52 | 11.28 | 12.32 | met | noise, fast_hot iload=0.005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| psrr | at least 30 dB | 29.68 | 27.8 | 31.52 | missed (stretch) | psrr, slow_cold iload=0.005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| model_ugf | at most 20 % | 0.04042 | 0.006532 | 0.1087 | met | model, fast_hot iload=0.005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| model_pm | at most 8 deg | 0.3789 | 0.3365 | 0.4442 | met | model, fast_hot iload=0.005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| off_current | at most 1 uA | 0.0013 | 0.0007196 | 0.1805 | met | power_down, fast_hot | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| wakeup_settle_active | at most 10 us | 2.58 | 4.488 | 1.174 | met | wakeup, slow_cold code=3 iload=0.001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| wakeup_peak_active | at most 1.32 V | 1.217 | 1.213 | 1.23 | met | wakeup, fast_hot code=3 iload=0.001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| wakeup_settle_idle | at most 10 us | 2.722 | 4.704 | 1.587 | met | wakeup, slow_cold code=0 iload=0.0001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| wakeup_peak_idle | at most 1.32 V | 1.241 | 1.228 | 1.263 | met | wakeup, fast_hot code=0 iload=0.0001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| pm_code0 | at least 45 deg | 57.8 | 62.21 | 52.67 | met | loop_gain, fast_hot code=0 iload=0.0001 temp=110 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| pm_code1 | at least 45 deg | 56.54 | 61.05 | 51.35 | met | loop_gain, fast_hot code=1 iload=0.0002 temp=110 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| pm_code2 | at least 45 deg | 63.36 | 67.3 | 58.55 | met | loop_gain, fast_hot code=2 iload=0.0005 temp=110 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| ctrl_bench_failures | at most 0 | 0 |  |  | met | ctrl_bench, tt | RTL in Icarus |
| ctrl_reset_unknowns | at most 0 | 0 |  |  | met | ctrl_reset, tt | RTL in Icarus |
| ctrl_route_violations | at most 0 | 0 |  |  | met | ctrl_flow, tt | routed ldo_ctrl (OpenROAD) |
| ctrl_setup_slack_slow | at least 0 ns | 14.8 |  |  | met | ctrl_flow, tt | routed ldo_ctrl (OpenROAD) |
| ctrl_hold_slack_slow | at least 0 ns | 0.309 |  |  | met | ctrl_flow, tt | routed ldo_ctrl (OpenROAD) |
| ctrl_setup_slack_fast | at least 0 ns | 15.38 |  |  | met | ctrl_flow, tt | routed ldo_ctrl (OpenROAD) |
| ctrl_hold_slack_fast | at least 0 ns | 0.1 |  |  | met | ctrl_flow, tt | routed ldo_ctrl (OpenROAD) |
| modes_function_tt | at most 100 mV | 30.03 |  |  | met | modes_function, tt | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) with ldo_ctrl's RTL in d_cosim |
| modes_function | at most 100 mV | 30.03 | 33.39 | 29.8 | met | modes_function, slow_cold | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) with ldo_ctrl's RTL in d_cosim |
| ramp_undershoot | at least -0.1 V | -0.02527 | -0.01667 | -0.006083 | met | function, tt | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| startup_headroom | at most 1.24 V | 1.148 | 1.18 | 1.099 | met | error_amp_op, slow_cold | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| pair_inversion | at most 0.1 | 0.06574 |  |  | met | error_amp_op, tt | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| pass_headroom | at most 1.07 V |  | 0.9659 |  | met | pass_op, slow_cold iload=0.01 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| static_load_conductance | at most 1 uS | 0.6203 | 0.6218 | 0.6195 | met | loop_gain, slow_cold iload=0.01 temp=27 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| newton_nbias | at most 2 mV | 6.267e-05 | 0.002626 | 2.091e-05 | met | newton_guard, slow_cold code=0 temp=110 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| newton_gate | at most 2 mV | 5.965e-07 | 1.516e-05 | 6.847e-06 | met | newton_guard, slow_cold code=0 temp=110 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| newton_vout | at most 2 mV | 9.814e-05 | 0.001889 | 0.001311 | met | newton_guard, slow_cold code=0 temp=110 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| model_ugf_code0 | at most 20 % | 0.1152 | 0.2042 | 0.07053 | met | model, slow_cold code=0 iload=0.0005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| model_pm_code0 | at most 8 deg | 0.3598 | 0.3279 | 0.4353 | met | model, fast_hot code=0 iload=0.0005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| model_pm_1ma | at least 45 deg | 66.3 | 71.14 | 59.1 | met | model, fast_hot iload=0.005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| output_nominal | -25 to 25 mV | -1.085 | -1.083 | -1.219 | met | dc_error, fast_hot iload=0.01 vdd=1.62 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| dropout | at most 420 mV | 240.1 | 260.4 | 227.7 | met | dropout, slow_cold | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| load_regulation | -2.77 to 2.77 mV/mA | -0.09747 | -0.1048 | -0.1101 | met | load_regulation, fast_hot | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| line_regulation | -69.4 to 69.4 mV/V | 0.5104 | 0.5494 | 0.57 | met | line_regulation, fast_hot | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| ugf_ratio_codes | at most 1.5 | 1.045 | 1.031 | 1.062 | met | ugf_temp, fast_hot code=2 iload=0.0005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| droop_code0 | at most 100 mV | 45.86 | 43.79 | 53.77 | met | load_step, fast_hot code=0 ihigh=0.001 ilow=0.0001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| recovery_code0 | at most 2 us | 1.168 | 1.264 | 1.118 | met | load_step, slow_cold code=0 ihigh=0.001 ilow=0.0001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| droop_code1 | at most 100 mV | 34.58 | 33.89 | 39.22 | met | load_step, fast_hot code=1 ihigh=0.002 ilow=0.0002 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| recovery_code1 | at most 2 us | 1.025 | 1.05 | 1.013 | met | load_step, slow_cold code=1 ihigh=0.002 ilow=0.0002 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| droop_code2 | at most 100 mV | 32.31 | 33.13 | 34.93 | met | load_step, fast_hot code=2 ihigh=0.005 ilow=0.0005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| recovery_code2 | at most 2 us | 1.01 | 1.028 | 0.9996 | met | load_step, slow_cold code=2 ihigh=0.005 ilow=0.0005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| ground_current_code1 | at most 25 uA | 20.26 |  |  | met | ground_current, tt code=1 iload=0.0002 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| ground_current_code2 | at most 30 uA | 25.26 |  |  | met | ground_current, tt code=2 iload=0.0005 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| ground_current_code0 | at most 20 uA | 15.25 |  |  | met | ground_current, tt code=0 iload=0.0001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| code_change_excursion | at most 20 mV | 2.691 | 2.046 | 3.906 | met | code_change, fast_hot iload=0.001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| off_ramp_peak | at most 0.1 V | 0.02345 | 0.01689 | 0.03563 | met | power_down, fast_hot | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| bias_ok_delay | at least 0 us | 0.4655 | 0.5067 | 0.3066 | met | wakeup, fast_hot code=3 iload=0.001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| rewake_settle | at most 10 us | 2.194 | 4.337 | 1.017 | met | rewake, slow_cold code=0 iload=0.0001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| rewake_peak | at most 1.32 V | 1.235 | 1.223 | 1.244 | met | rewake, fast_hot code=0 iload=0.0001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| dvdd_loss_restart | at most 20 us | 4.785 | 7.232 | 3.697 | met | dvdd_loss, slow_cold code=3 iload=0.001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| startup_settle_nodvdd | at most 20 us | 0.7376 | 3.567 | 0 | met | startup, slow_cold dvdd=0 iload=0.01 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| startup_peak_nodvdd | at most 1.32 V | 1.213 | 1.213 | 1.234 | met | startup, fast_hot dvdd=0 iload=0.001 | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) |
| ready_margin | at least 0 us | 2.264 | 1.512 | 2.486 | met | modes_function, slow_cold | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) with ldo_ctrl's RTL in d_cosim |
| ready_time | at most 12 us | 4.915 | 6.075 | 3.995 | met | modes_function, slow_cold | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) with ldo_ctrl's RTL in d_cosim |
| reset_excursion | at most 100 mV | 0.08529 | 0.1433 | 0.03023 | met | modes_function, slow_cold | extracted (level_shift, ptat_bias, bias_startup, error_amp, pass_stage) with ldo_ctrl's RTL in d_cosim |
| ctrl_outputs_from_flops | at most 0 | 0 |  |  | met | ctrl_outputs, tt | RTL in Yosys |
<!-- results: end -->

The noise figure is an estimate from ngspice's .noise analysis at 100 kHz and 5 mA. Rows
below the model rows are our own: budgets of the plan, cases of the design review and the
datasheet's regulation figures. Everything not met is listed in `signoff/pending`, which the
sign-off run prints: the psrr stretch row, which gates nothing. The control logic's rows
name what they run: ldo_ctrl's RTL in Icarus, its routed layout, or the five extracted blocks
with the RTL in d_cosim.

![Load step](doc/load_step.png)

![Loop gain](doc/loop_gain.png)

Both plots come from the same release run (`make plots`, from the load_step and loop_gain
waveforms). The worst phase margin at code 3 is 58.62 deg, at fast_hot, 1 mA and 110 C, with
the devices as Magic extracts them; with the kit's gate overlap capacitance put back it is
56.58 deg (`make overlap`, `doc/overlap.txt`). Over all codes the lowest is 51.35 deg, at
code 1, 0.2 mA, fast_hot and 110 C, and 49.55 deg with the overlap put back. The design notes
compare these figures with the schematic's and the core-only extraction's.

The second table is the drawn top cell, from `signoff/top.toml`: DRC with no error and an LVS
match of the whole top against `cells/ldo.spice` and the five block files, the LEF checked
against the layout and rebuilt, and rows of our own on the flat extraction of the whole top
with wire resistance. top_droop and top_output are the same figures as droop and
output_nominal of the first table, now with the wiring between the blocks; the design notes
compare them.

<!-- top results: generated by scripts/results_table.py, do not edit by hand -->
From `signoff run --release signoff/top.toml` on cae6bdf, which ended in SIGNOFF PASS top: 7 passed; not applicable: goals, faults.

| Row | Limit | tt | slow_cold | fast_hot | Status | Worst case (bench, condition) | Netlist |
|---|---|---|---|---|---|---|---|
| top_droop | at most 100 mV | 28.7 | 30.15 | 30.05 | met | top_load_step, slow_cold | flat rc extraction |
| top_output | -25 to 25 mV | -1.092 | -1.09 | -1.228 | met | top_output, fast_hot iload=0.01 vdd=1.62 | flat rc extraction |
| top_vdd_path | at most 0.5 Ohm | 0.2787 |  |  | met | path_resistance, tt | flat rc extraction |
| top_vout_path | at most 0.5 Ohm | 0.233 |  |  | met | path_resistance, tt | flat rc extraction |
| lu_b_ldo | at most 20 um | 8 |  |  | met | latchup_ldo, tt | drawn GDS |
| wide_metal_ldo | at most 0 | 0 |  |  | met | wide_metal_ldo, tt | drawn GDS |
<!-- top results: end -->

The third table holds the drawn blocks alone, from `signoff/core.toml`, where DRC has no
error and LVS matches for all five cells. Its rows are our own, one to five on each block
alone. The LU.b and wide-metal rows are measured on the GDS by our own scripts.

<!-- core results: generated by scripts/results_table.py, do not edit by hand -->
From `signoff run --release signoff/core.toml` on cae6bdf, which ended in SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals.

| Row | Limit | tt | slow_cold | fast_hot | Status | Worst case (bench, condition) | Netlist |
|---|---|---|---|---|---|---|---|
| amplifier_gain | at least 45 dB | 48.21 | 47.34 | 48.02 | met | amplifier, slow_cold | extracted |
| tail_switch_drop | at most 10 mV | 1.914 | 2.561 | 1.999 | met | amplifier, slow_cold | extracted |
| bias_branch_current | 3.5 to 8 uA | 5.008 | 3.832 | 7.049 | met | bias_branch, slow_cold | extracted |
| startup_idle_current | at most 1 uA | 0.2023 | 0.1393 | 0.2465 | met | startup_idle, fast_hot | extracted |
| startup_sense_released | at most 200 mV | 3.637 | 2.195 | 5.412 | met | startup_idle, fast_hot | extracted |
| pass_vsg | at most 1.07 V | 0.8645 | 0.9658 | 0.7299 | met | pass_vsg, slow_cold | extracted |
| level_shift_edge | at most 20 ns | 4.544 | 6.197 | 3.826 | met | level_shift, slow_cold | extracted |
| level_shift_static_low | at most 100 nA | 0.04934 | 0.0009554 | 1.198 | met | level_shift, fast_hot | extracted |
| level_shift_static_high | at most 100 nA | 0.04938 | 0.0006096 | 1.223 | met | level_shift, fast_hot | extracted |
| level_shift_static_lost | at most 100 nA | 0.01472 | 0.01132 | 0.2654 | met | level_shift, fast_hot | extracted |
| level_shift_static_nodvdd | at most 100 nA | 0.0007637 | 5.811e-06 | 0.2649 | met | level_shift_nodvdd, fast_hot | extracted |
| lu_b_error_amp | at most 20 um | 7.5 |  |  | met | latchup_error_amp, tt | drawn GDS |
| lu_b_ptat_bias | at most 20 um | 8 |  |  | met | latchup_ptat_bias, tt | drawn GDS |
| lu_b_bias_startup | at most 20 um | 7.5 |  |  | met | latchup_bias_startup, tt | drawn GDS |
| lu_b_pass_stage | at most 20 um | 0 |  |  | met | latchup_pass_stage, tt | drawn GDS |
| wide_metal_error_amp | at most 0 | 0 |  |  | met | wide_metal_error_amp, tt | drawn GDS |
| wide_metal_ptat_bias | at most 0 | 0 |  |  | met | wide_metal_ptat_bias, tt | drawn GDS |
| wide_metal_bias_startup | at most 0 | 0 |  |  | met | wide_metal_bias_startup, tt | drawn GDS |
| wide_metal_pass_stage | at most 0 | 0 |  |  | met | wide_metal_pass_stage, tt | drawn GDS |
| lu_b_level_shift | at most 20 um | 5 |  |  | met | latchup_level_shift, tt | drawn GDS |
| wide_metal_level_shift | at most 0 | 0 |  |  | met | wide_metal_level_shift, tt | drawn GDS |
<!-- core results: end -->

The power-down and the load-range code are built on transistors and drawn, and their rows
are in the first table (the rows from off_current down to modes_function, and our own from
ugf_ratio_codes on). Their control logic, ldo_ctrl, has its self-checking testbench and reset
test in Icarus, goes through the kit's stock OpenROAD flow, and runs as RTL in d_cosim with
the five extracted blocks in modes_function. Its planted fault, a wake count that holds
through a drop of bias_ok instead of restarting, is caught by ctrl_bench. `doc/datasheet.rst`
gives the characteristics, the port timing and the curves, and the design notes the modes'
design (Release 2: power-down and the load-range code).

![The whole circuit with its logic](doc/modes_function.png)

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the
project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. There
are three configurations. `signoff/ldo.toml` holds the whole regulator and every locked row,
release 1's and release 2's, with all five blocks simulated as extracted. `signoff/top.toml`
holds the drawn top cell: DRC, LVS of the whole top, its LEF against the layout and rebuilt,
and rows of our own on its flat extraction with wire resistance. `signoff/core.toml` holds
the five drawn blocks alone: DRC with zero errors, an LVS match, rows on each block, the
measured layout rules and the planted layout fault.

All three configurations are signed off. `make release CONFIG=signoff/NAME.toml` runs
`signoff run --release` on a clean work tree and writes build/signoff/NAME/record.toml with
the command, the commit, the verdict and the wall time, from which the tables and the
datasheet name their run (`OPEN=1` records a plain `signoff run` instead, for a configuration
with open rows):

| Configuration | Command | Commit | Verdict | Wall time (8 cores) |
|---|---|---|---|---|
| core | `signoff run --release signoff/core.toml` | cae6bdf | SIGNOFF PASS | 60 s |
| top | `signoff run --release signoff/top.toml` | cae6bdf | SIGNOFF PASS | 4 min 22 s; its log gives 84 s for the rc extraction and 261 s for the rows |
| ldo | `signoff run --release signoff/ldo.toml` | 017d022 | SIGNOFF PASS | 14 min 31 s, of which the rows 727 s and the four planted faults 142 s |

core and top ran one after the other in a clean clone of cae6bdf, and ldo again in that clone
pulled to 017d022, after its rows gained ctrl_outputs_from_flops and the whole-circuit measure
its check of the sequence (every figure of the earlier ldo run on cae6bdf came out the same).
Their folders were copied into build/signoff/ for `make results`, `make datasheet` and
`make plots`; core.toml and top.toml did not change between the two commits.

Every binding row of the regulator and its logic is met at the three corners. `signoff/pending`
holds only the supply-rejection stretch row, missed at tt (29.68 dB) and slow_cold (27.80 dB),
which is printed and gates nothing.

The kit's rule deck holds the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) as the
specification gives them, and the DRC check of `signoff run` runs that deck. Its LU.b passes
an N+ shape that merely touches the 20 um zone around a tie, though. So both rules are also
measured by scripts of our own on every drawn cell: `layout/latchup.py` prints the largest
distance from any part of N+ active outside an n-well to the nearest ptap, and
`layout/wide_metal.py` counts the places where a wide line faces another at less than its
space. Each runs as a bench of `signoff/core.toml` with a row on each cell, and of
`signoff/top.toml` on the whole top.

| Command | What it does |
|---|---|
| `make` | the whole LDO at tt: start-up and load step, loop gain, ground current |
| `make venv` | the Python environment in `build/venv`, pinned in `requirements.txt` |
| `make layout` | the five drawn blocks and the top, `build/gds/error_amp.gds`, `ptat_bias.gds`, `bias_startup.gds`, `pass_stage.gds`, `level_shift.gds` and `ldo.gds` |
| `make layout-picture` | redraws `doc/core_layout.png` and `doc/ldo_layout.png` from the GDS |
| `make lef` | writes `build/lef/ldo.lef` with Magic from the top's GDS and copies it to `lef/ldo.lef`; `make build/lef/ldo.lef` builds it alone, as CI does |
| `signoff sim signoff/ldo.toml BENCH --corner tt` | one bench at one corner while designing. Run `make venv layout` first and put the venv first on the path (`export PATH=$PWD/build/venv/bin:$PATH`), because the benches' scripts run as python3 and the model bench needs the venv's packages; without them it stops and says so |
| `make test` | what CI runs: the gm/ID tables, the layout and the LEF in build/, the tests in `tests/`, then `signoff run` on `signoff/core.toml`, then on `signoff/ldo.toml` (every core) and `signoff/top.toml` (two cores) side by side, whole, with their reports in a temporary folder that the run names |
| `make ctrl` | ldo_ctrl's testbench and reset test in Icarus and its outputs-from-flops check in Yosys, outside signoff |
| `make ctrl-flow` | ldo_ctrl through the kit's stock OpenROAD flow into build/ctrl_flow, with its violations, slack, cells and area |
| `make crossings` | the short benches at the crossings of the specification's ranges, and the release-2 benches and modes_function at the crossings of dvdd with vdd and with dvdd late, outside CI |
| `make model-sweep` | the loop model alone from -20 to 110 C at four loads of each code and the three corners, with the PTAT bias at every code and a fixed 5 uA at code 3, outside CI (`SWEEP_JOBS` sets the cores). It writes `doc/model_sweep.csv`, `doc/ugf_vs_temp.png`, `doc/droop_vs_temp.png` and `doc/ugf_codes_vs_temp.png`, and fails if any point failed |
| `make release CONFIG=signoff/NAME.toml` | `signoff run --release` on a clean work tree, with its record in build/signoff/NAME/record.toml; `OPEN=1` records a plain `signoff run` |
| `make overlap` | the worst phase margin with the extracted devices' gate overlap put back, recorded in `doc/overlap.txt`, outside CI |
| `make results` | rewrites the three tables of results from the last release runs |
| `make datasheet` | rewrites the characteristics, area, per-code, logic and pin tables in `doc/datasheet.rst` from the last release runs and `lef/ldo.lef` |
| `make plots` | redraws the datasheet's curves (load step, loop gain, supply rejection, start-up, noise, wake-up, code change and the whole circuit with its logic) from the last release run of ldo.toml, and copies the gm/ID plot into `doc/` |
| `.ci/run` | installs the apt packages it lacks, checks the tools and the kit, runs `make test`, and prints its run time and the three verdicts |

The tools are ngspice 45 with its ivlng library for d_cosim, Icarus Verilog 13, Yosys with
read_slang, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen,
KLayout with its Python module, xschem (for the symbol's test), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 and `signoff`.

`.ci/run` on a fresh clone of 4386e33 with an empty HOME took 1119 s (18 min 39 s) on 8
cores, within 30 minutes: the gm/ID tables, the layout, the LEF and the 256 tests, then
signoff/core.toml, then signoff/ldo.toml on every core with signoff/top.toml on two beside it.
ldo.toml's rows took 822 s, among them the logic's Icarus benches, its OpenROAD flow on one
core and modes_function at the three corners, and its four planted faults 154 s; top.toml's
rc extraction took 112 s and its rows 509 s, beside ldo. All three verdicts were SIGNOFF
PASS, and every figure equalled the release runs' on cae6bdf. The lock check is N/A in a
clone with nothing beside it.

## Documents

- `doc/design_notes.rst`: how the design works, each block, and every design failure met with
  its cause and fix.
- `doc/design_review.rst`: the cases found by the review of the plan and the bench or run that
  covers each.
- `doc/datasheet.rst`: the regulator as a user sees it, with pins, operating conditions,
  the electrical characteristics with the source and run of every figure, and the curves.
- `doc/model_sweep.csv`: the loop model's sweep over temperature and load, with the PTAT and
  a fixed bias, written by `make model-sweep`.
