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
 pass gate      5 uA a branch      tail 25 uA          from gate to vout
   |  nbias        |                 |  out = gate       |
   +-------------->+------ nbias --->+------------------>+------ vout --> 200 pF, 1 to 10 mA
                                     ^                                |
                                     +---------- vsense <-------------+  (Kelvin sense at the load)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | input, 1.62 to 1.98 V |
| vout | output | regulated 1.2 V at the load point |
| vsense | input | Kelvin sense, tied to vout at the load |
| vref | input | 1.2 V reference, present whenever vdd is |
| vss | supply | ground |

The top level is `cells/ldo.spice`. The four blocks are one subcircuit a file in `cells/`,
with the reason for each size beside the device. pass_stage's vss is the ptap1 ring round the
drawn cell. The gm/ID tables behind the sizes come from `make gmid` (sweep deck
`gmid/sweep.sp`, script `gmid/gmid.py`), and `doc/gmid_current_density.png` is its plot of
gm/ID against current density at tt.

All four blocks are drawn by `layout/core.py` (`make layout`, GDS in `build/gds`, never
committed). In error_amp the input pair sits in two common-centroid rows and the mirror in
its own n-well ringed by ntap1. ptat_bias has its bias array 3 by 3 with M1 in the centre.
Both have dummies at the row ends and ptap1 strips between the NMOS rows. pass_stage is the
4000 um pass device in four rows of 10 um fingers with ntap1 strips between them, its buses
on Metal3 to Metal5 sized for 10 mA, and Cc as a 2 by 4 array of cap_cmim. bias_startup is
one small cell with its PMOS in their own n-well. The top cell is not drawn yet. The picture
below is made from the GDS by `make layout-picture`.

![Drawn blocks](doc/core_layout.png)

The loop model (`model/ldo_model.py`, on python-control) is the two-stage Miller loop with its
right-half-plane zero and the amplifier's pole and zero, fitted to its own transadmittance. The `model` bench of `signoff/ldo.toml`
(`model/bench.py`) takes every parameter from block simulations of the run's own cells at the
run's corner: pass_stage alone at 1, 2, 5 and 10 mA, and error_amp alone on its own bias at
each of those gate voltages. It runs the transistor loop gain at 5 mA on the same netlist and
prints how far the model lies from it. The model also ramps its own closed loop through the
1 to 10 mA step for the droop. `make model-sweep` runs the model alone from -20 to 110 C at
each corner, with the PTAT bias and with a fixed 5 uA in its place. Its table is
`doc/model_sweep.csv`, and the design notes discuss it.

![Unity-gain frequency against temperature](doc/ugf_vs_temp.png)

The plot comes from `make model-sweep` on commit 6984665, with transistor points from
`signoff run --release signoff/ldo.toml` on 74857ac. At 5 mA the model's unity-gain frequency
moves by a factor of 1.017 to 1.025 over the range with the PTAT bias, and by 1.43 with the
fixed bias.

## Results

The figures below come from `signoff run --release signoff/ldo.toml` on commit 74857ac.
The run simulated all four blocks as Magic extracts them from the drawn GDS (devices and
wiring capacitance, no resistance), so the Netlist column names all four for each row.
signoff's own console and values.csv do not say so: once every cell has its layout key they
label each figure of this models configuration "configured" (and "on the schematic" while a
block was still schematic), though the decks read the extracted netlists that signoff writes
in build/signoff/ldo/netlists. The three model rows compare the loop model, built from block
simulations of that same netlist, with its transistor loop gain. Each row gives the worst
value at each corner over the row's loads, temperatures and supplies, and the bench and
condition of the worst case. `make results` rewrites both tables from the last sign-off runs.

<!-- results: generated by scripts/results_table.py, do not edit by hand -->
| Row | Limit | tt | slow_cold | fast_hot | Status | Worst case (bench, condition) | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt | at most 100 mV | 30.04 |  |  | met | function, tt | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| function | at most 100 mV | 30.04 | 33.41 | 30.01 | met | function, slow_cold | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| phase_margin | at least 45 deg | 63.47 | 67.43 | 58.64 | met | loop_gain, fast_hot iload=0.001 temp=110 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| ugf_ratio | at most 1.5 | 1.019 | 1.016 | 1.026 | met | ugf_temp, fast_hot iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| ugf_ratio_stretch | at most 1.3 | 1.019 | 1.016 | 1.026 | met (stretch) | ugf_temp, fast_hot iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| droop | at most 100 mV | 28.38 | 29.8 | 29.74 | met | load_step, slow_cold | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| recovery | at most 2 us | 0.8355 | 1.006 | 0.6793 | met | load_step, slow_cold | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| output_error | -25 to 25 mV | -1.998 | -2.001 | -2.123 | met | dc_error, fast_hot iload=0.01 vdd=1.62, 3sigma of 30 samples | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| startup_settle | at most 20 us | 0 | 2.101 | 0 | met | startup, slow_cold iload=0.01 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| startup_peak | at most 1.32 V | 1.224 | 1.213 | 1.231 | met | startup, fast_hot iload=0.001 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| bias_startup_time | at most 20 us | 0.09892 | 0 | 0.04571 | met | bias_startup, tt | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| bias_startup_current | at least 1 uA | 5.008 | 3.832 | 7.049 | met | bias_startup, slow_cold | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| ground_current | at most 60 uA | 35.26 |  |  | met | ground_current, tt iload=0.001 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| noise | at most 150 nV/rtHz | 11.52 | 11.28 | 12.32 | met | noise, fast_hot iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| psrr | at least 30 dB | 29.69 | 27.8 | 31.52 | missed (stretch) | psrr, slow_cold iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| model_ugf | at most 20 % | 0.04562 | 0.0163 | 0.1091 | met | model, fast_hot iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| model_pm | at most 8 deg | 0.384 | 0.3493 | 0.44 | met | model, fast_hot iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| ramp_undershoot | at least -0.1 V | -0.02528 | -0.01798 | -0.005903 | met | function, tt | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| startup_headroom | at most 1.24 V | 1.148 | 1.18 | 1.099 | met | error_amp_op, slow_cold | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| pair_inversion | at most 0.1 | 0.06574 |  |  | met | error_amp_op, tt | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| pass_headroom | at most 1.07 V |  | 0.9659 |  | met | pass_op, slow_cold iload=0.01 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| static_load_conductance | at most 1 uS | 0.6203 | 0.6218 | 0.6195 | met | loop_gain, slow_cold iload=0.01 temp=27 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| newton_nbias | at most 2 mV | 6.254e-05 | 0.002626 | 2.1e-05 | met | newton_guard, slow_cold temp=110 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| newton_gate | at most 2 mV | 3.007e-08 | 4.207e-07 | 1.331e-06 | met | newton_guard, fast_hot temp=110 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| newton_vout | at most 2 mV | 6.29e-06 | 5.754e-05 | 4.152e-06 | met | newton_guard, slow_cold temp=110 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| model_pm_1ma | at least 45 deg | 66.32 | 71.17 | 59.12 | met | model, fast_hot iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
<!-- results: end -->

The noise figure is an estimate from ngspice's .noise analysis at 100 kHz and 5 mA. Rows
below the model rows are our own: budgets of the plan and cases of the design review.
Everything that is not built yet, or not met, is listed in `signoff/pending`, which the
sign-off run prints. Two items are left: the psrr stretch row, which gates nothing, and the
top cell, which is not drawn yet.

![Load step](doc/load_step.png)

![Loop gain](doc/loop_gain.png)

Both plots come from the same run (`make plots`, from the load_step and loop_gain
waveforms of the release run). The worst phase margin is 58.64 deg, at fast_hot, 1 mA and
110 C. The design notes compare these figures with the schematic's and the core-only
extraction's.

The second table holds the drawn blocks alone, from `signoff run --release signoff/core.toml`
on commit 74857ac, where DRC has no error and LVS matches for all four cells. Its rows
are our own, one or two on each block alone. The LU.b and wide-metal rows are measured on the
GDS by our own scripts.

<!-- core results: generated by scripts/results_table.py, do not edit by hand -->
| Row | Limit | tt | slow_cold | fast_hot | Status | Worst case (bench, condition) | Netlist |
|---|---|---|---|---|---|---|---|
| amplifier_gain | at least 45 dB | 48.21 | 47.34 | 48.02 | met | amplifier, slow_cold | extracted |
| bias_branch_current | 3.5 to 8 uA | 5.008 | 3.832 | 7.049 | met | bias_branch, slow_cold | extracted |
| startup_idle_current | at most 1 uA | 0.2031 | 0.1399 | 0.2469 | met | startup_idle, fast_hot | extracted |
| startup_sense_released | at most 200 mV | 3.654 | 2.206 | 5.434 | met | startup_idle, fast_hot | extracted |
| pass_vsg | at most 1.07 V | 0.8645 | 0.9658 | 0.7299 | met | pass_vsg, slow_cold | extracted |
| lu_b_error_amp | at most 20 um | 7.5 |  |  | met | latchup_error_amp, tt | drawn GDS |
| lu_b_ptat_bias | at most 20 um | 7.5 |  |  | met | latchup_ptat_bias, tt | drawn GDS |
| lu_b_bias_startup | at most 20 um | 7.5 |  |  | met | latchup_bias_startup, tt | drawn GDS |
| lu_b_pass_stage | at most 20 um | 0 |  |  | met | latchup_pass_stage, tt | drawn GDS |
| wide_metal_error_amp | at most 0 | 0 |  |  | met | wide_metal_error_amp, tt | drawn GDS |
| wide_metal_ptat_bias | at most 0 | 0 |  |  | met | wide_metal_ptat_bias, tt | drawn GDS |
| wide_metal_bias_startup | at most 0 | 0 |  |  | met | wide_metal_bias_startup, tt | drawn GDS |
| wide_metal_pass_stage | at most 0 | 0 |  |  | met | wide_metal_pass_stage, tt | drawn GDS |
<!-- core results: end -->

This release has no logic, trim or power-down, so it has no logic testbench, reset test,
OpenROAD flow or logic fault. A digital load-current trim and a power-down with a defined
wake-up follow in a later release. `doc/datasheet.rst` gives the characteristics and curves
of this release.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the
project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. There are two
configurations. `signoff/ldo.toml` holds the whole regulator and every locked row, with all
four blocks simulated as extracted. `signoff/core.toml` holds the four drawn blocks alone: DRC
with zero errors, an LVS match, one or two rows on each block, the measured layout rules and
the planted layout fault. The locked `signoff/top.limits.toml` is copied for the top cell,
which has no configuration of its own yet.

This release is signed off. On commit 74857ac, `signoff run --release signoff/core.toml`
ended in SIGNOFF PASS (20 s wall) and `signoff run --release signoff/ldo.toml` in SIGNOFF
PASS (7 min 59 s wall on 8 cores, of which the spec rows took 358 s and the three planted
circuit faults 120 s). Every binding row is met at the three corners. `signoff/pending`
holds the supply-rejection stretch row, missed at tt (29.69 dB) and slow_cold (27.80 dB),
and the top cell, which is not drawn yet. A stretch row is printed and gates nothing.

The kit's rule deck holds the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) as the
specification gives them, and the DRC check of `signoff run` runs that deck. Its LU.b passes
an N+ shape that merely touches the 20 um zone around a tie, though. So both rules are also
measured by scripts of our own on every drawn cell: `layout/latchup.py` prints the largest
distance from any part of N+ active outside an n-well to the nearest ptap, and
`layout/wide_metal.py` counts the places where a wide line faces another at less than its
space. Each runs as a bench of `signoff/core.toml` with a row on each cell.

| Command | What it does |
|---|---|
| `make` | the whole LDO at tt: start-up and load step, loop gain, ground current |
| `make venv` | the Python environment in `build/venv`, pinned in `requirements.txt` |
| `make layout` | the four drawn blocks, `build/gds/error_amp.gds`, `ptat_bias.gds`, `bias_startup.gds` and `pass_stage.gds` |
| `make layout-picture` | redraws `doc/core_layout.png` from the GDS |
| `signoff sim signoff/ldo.toml BENCH --corner tt` | one bench at one corner while designing. Run `make venv layout` first and put the venv first on the path (`export PATH=$PWD/build/venv/bin:$PATH`), because the benches' scripts run as python3 and the model bench needs the venv's packages; without them it stops and says so |
| `make test` | what CI runs: the gm/ID tables, the layout, the tests in `tests/`, then `signoff run` on `signoff/core.toml` and on `signoff/ldo.toml`, whole |
| `make crossings` | the short benches at the crossings of the specification's ranges, outside CI |
| `make model-sweep` | the loop model alone from -20 to 110 C at 1, 2, 5 and 10 mA and the three corners, with the PTAT bias and with a fixed 5 uA, outside CI. It writes `doc/model_sweep.csv`, `doc/ugf_vs_temp.png` and `doc/droop_vs_temp.png`, and fails if any point failed |
| `make results` | rewrites the two tables of results from the last sign-off runs |
| `make datasheet` | rewrites the characteristics table in `doc/datasheet.rst` from the last sign-off runs, whose command and commit it is given |
| `make plots` | redraws the datasheet's curves (load step, loop gain, supply rejection, start-up) from the last sign-off run, and copies the gm/ID plot into `doc/` |
| `.ci/run` | installs the apt packages it lacks, checks the tools and the kit, runs `make test`, and prints its run time and both verdicts |

The tools are ngspice 45, Magic, Netgen, KLayout with its Python module, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3.11 and `signoff`.

`.ci/run` on a fresh clone of f8510d5 with an empty HOME took 560 s (9 min 20 s) on 8 cores:
the gm/ID tables, the layout and the tests, then both configurations whole, of which
signoff/ldo.toml's rows took 378 s and its faults 122 s. Both verdicts were SIGNOFF PASS.
Every figure of signoff/ldo.toml equalled the release run's on 74857ac except the model's
agreement rows (model_ugf by up to 0.004 points of a percent, model_pm by up to 0.002 deg),
because the model's decks took the nodeset values of the benches in between and Newton
stopped a few microvolts elsewhere. The lock check is N/A in a clone with nothing beside it.

## Documents

- `doc/design_notes.rst`: how the design works, each block, and every design failure met with
  its cause and fix.
- `doc/design_review.rst`: the cases found by the review of the plan and the bench or run that
  covers each.
- `doc/datasheet.rst`: the regulator as a user sees it, with pins, operating conditions,
  the electrical characteristics with the source and run of every figure, and the curves.
- `doc/model_sweep.csv`: the loop model's sweep over temperature and load, with the PTAT and
  a fixed bias, written by `make model-sweep`.
