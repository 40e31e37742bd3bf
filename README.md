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

All four blocks are drawn by one script a cell in `layout/` (`make layout` runs `layout/draw.py`, GDS in `build/gds`, never
committed). In error_amp the input pair sits in two common-centroid rows and the mirror in
its own n-well ringed by ntap1. ptat_bias has its bias array 3 by 3 with M1 in the centre.
Both have dummies at the row ends and ptap1 strips between the NMOS rows. pass_stage is the
4000 um pass device in four rows of 10 um fingers with ntap1 strips between them, its buses
on Metal3 to Metal5 sized for 10 mA, and Cc as a 2 by 4 array of cap_cmim. bias_startup is
one small cell with its PMOS in their own n-well. The top cell ldo places the four blocks as
subcells with straight wires: the pass gate on one vertical Metal4 line from the amplifier,
away from vout; nbias, vsense and vref on Metal4, vsense on its own from its pin to the
amplifier; vdd, vout and vss on TopMetal1, each 10 mA path within 0.3 Ohm. The pictures
below are made from the GDS by `make layout-picture`.

![Drawn blocks](doc/core_layout.png)

![The top cell ldo](doc/ldo_layout.png)

## Views

| View | Where | Made by |
|---|---|---|
| SPICE netlists | `cells/ldo.spice` (top) and one file a block in `cells/` | written by hand |
| layout scripts | `layout/draw.py` with one file a cell (`layout/error_amp.py` ... `layout/ldo.py`) and the shared helpers `layout/rows.py` | written by hand |
| GDS | `build/gds/*.gds`, built and never committed | `make layout` |
| LEF | `lef/ldo.lef`, pins on TopMetal1 and Metal4, everything else OBS | `make lef` (Magic, `layout/lef.tcl`) |
| symbol | `cells/ldo.sym`, xschem, the five pins in the schematic's order | written by hand |
| datasheet | `doc/datasheet.rst` | written by hand; its tables by `make datasheet` |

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

Three sign-off configurations hold the results, each with its table below. Each table begins
with the release run that made it, read from the record that `make release` wrote beside the
run. `signoff/ldo.toml` simulates the whole regulator with all four blocks as Magic extracts
them from the drawn GDS (devices and wiring capacitance, no resistance, no wiring between the
blocks), and holds every locked row. signoff's own console and values.csv label those figures
"configured" once every cell has its layout key, though the decks read the extracted netlists
that signoff writes in build/signoff/ldo/netlists; the Netlist column names the four blocks.
The model rows compare the loop model, built from block simulations of that same netlist,
with its transistor loop gain. Each row gives the worst value at each corner over the row's
loads, temperatures and supplies, and the bench and condition of the worst case. `make
results` rewrites the three tables from the last release runs.

<!-- results: generated by scripts/results_table.py, do not edit by hand -->
From `signoff run --release signoff/ldo.toml` on a37157a, which ended in SIGNOFF PASS ldo: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals.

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
| bias_startup_time | at most 20 us | 0.09895 | 0 | 0.04571 | met | bias_startup, tt | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| bias_startup_current | at least 1 uA | 5.008 | 3.832 | 7.049 | met | bias_startup, slow_cold | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| ground_current | at most 60 uA | 35.26 |  |  | met | ground_current, tt iload=0.001 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| noise | at most 150 nV/rtHz | 11.52 | 11.28 | 12.32 | met | noise, fast_hot iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| psrr | at least 30 dB | 29.69 | 27.8 | 31.52 | missed (stretch) | psrr, slow_cold iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| model_ugf | at most 20 % | 0.04512 | 0.01205 | 0.1091 | met | model, fast_hot iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| model_pm | at most 8 deg | 0.3825 | 0.348 | 0.44 | met | model, fast_hot iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| ramp_undershoot | at least -0.1 V | -0.02528 | -0.01798 | -0.005903 | met | function, tt | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| startup_headroom | at most 1.24 V | 1.148 | 1.18 | 1.099 | met | error_amp_op, slow_cold | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| pair_inversion | at most 0.1 | 0.06574 |  |  | met | error_amp_op, tt | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| pass_headroom | at most 1.07 V |  | 0.9659 |  | met | pass_op, slow_cold iload=0.01 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| static_load_conductance | at most 1 uS | 0.6203 | 0.6218 | 0.6195 | met | loop_gain, slow_cold iload=0.01 temp=27 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| newton_nbias | at most 2 mV | 6.259e-05 | 0.002626 | 2.097e-05 | met | newton_guard, slow_cold temp=110 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| newton_gate | at most 2 mV | 3.018e-07 | 4.206e-07 | 1.976e-07 | met | newton_guard, slow_cold temp=110 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| newton_vout | at most 2 mV | 6.152e-06 | 5.754e-05 | 5.756e-06 | met | newton_guard, slow_cold temp=110 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| model_pm_1ma | at least 45 deg | 66.32 | 71.17 | 59.12 | met | model, fast_hot iload=0.005 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| output_nominal | -25 to 25 mV | -1.085 | -1.083 | -1.219 | met | dc_error, fast_hot iload=0.01 vdd=1.62 | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| dropout | at most 420 mV | 240.1 | 260.4 | 227.7 | met | dropout, slow_cold | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| load_regulation | -2.77 to 2.77 mV/mA | -0.09747 | -0.1048 | -0.1101 | met | load_regulation, fast_hot | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
| line_regulation | -69.4 to 69.4 mV/V | 0.5128 | 0.5494 | 0.5699 | met | line_regulation, fast_hot | extracted (ptat_bias, bias_startup, error_amp, pass_stage) |
<!-- results: end -->

The noise figure is an estimate from ngspice's .noise analysis at 100 kHz and 5 mA. Rows
below the model rows are our own: budgets of the plan, cases of the design review and the
datasheet's regulation figures. Everything not met is listed in `signoff/pending`, which the
sign-off run prints. One item is left: the psrr stretch row, which gates nothing.

![Load step](doc/load_step.png)

![Loop gain](doc/loop_gain.png)

Both plots come from the same release run (`make plots`, from the load_step and loop_gain
waveforms). The worst phase margin is 58.64 deg, at fast_hot, 1 mA and 110 C, with the
devices as Magic extracts them; with the kit's gate overlap capacitance put back it is
56.61 deg (`make overlap`, `doc/overlap.txt`). The design notes compare these figures with
the schematic's and the core-only extraction's.

The second table is the drawn top cell, from `signoff/top.toml`: DRC with no error and an LVS
match of the whole top against `cells/ldo.spice` and the four block files, the LEF checked
against the layout and rebuilt, and rows of our own on the flat extraction of the whole top
with wire resistance. top_droop and top_output are the same figures as droop and
output_nominal of the first table, now with the wiring between the blocks; the design notes
compare them.

<!-- top results: generated by scripts/results_table.py, do not edit by hand -->
From `signoff run --release signoff/top.toml` on a37157a, which ended in SIGNOFF PASS top: 7 passed; not applicable: goals, faults.

| Row | Limit | tt | slow_cold | fast_hot | Status | Worst case (bench, condition) | Netlist |
|---|---|---|---|---|---|---|---|
| top_droop | at most 100 mV | 28.67 | 30.12 | 30.02 | met | top_load_step, slow_cold | flat rc extraction |
| top_output | -25 to 25 mV | -1.093 | -1.09 | -1.228 | met | top_output, fast_hot iload=0.01 vdd=1.62 | flat rc extraction |
| top_vdd_path | at most 0.5 Ohm | 0.2787 |  |  | met | path_resistance, tt | flat rc extraction |
| top_vout_path | at most 0.5 Ohm | 0.233 |  |  | met | path_resistance, tt | flat rc extraction |
| lu_b_ldo | at most 20 um | 7.5 |  |  | met | latchup_ldo, tt | drawn GDS |
| wide_metal_ldo | at most 0 | 0 |  |  | met | wide_metal_ldo, tt | drawn GDS |
<!-- top results: end -->

The third table holds the drawn blocks alone, from `signoff/core.toml`, where DRC has no
error and LVS matches for all four cells. Its rows are our own, one or two on each block
alone. The LU.b and wide-metal rows are measured on the GDS by our own scripts.

<!-- core results: generated by scripts/results_table.py, do not edit by hand -->
From `signoff run --release signoff/core.toml` on a37157a, which ended in SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals.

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
project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. There
are three configurations. `signoff/ldo.toml` holds the whole regulator and every locked row,
with all four blocks simulated as extracted. `signoff/top.toml` holds the drawn top cell: DRC,
LVS of the whole top, its LEF against the layout and rebuilt, and rows of our own on its flat
extraction with wire resistance. `signoff/core.toml` holds the four drawn blocks alone: DRC
with zero errors, an LVS match, one or two rows on each block, the measured layout rules and
the planted layout fault.

This release is signed off. `make release CONFIG=signoff/NAME.toml` runs `signoff run
--release` on a clean work tree and writes build/signoff/NAME/record.toml with the command,
the commit, the verdict and the wall time, from which the tables and the datasheet name
their run:

| Configuration | Command | Commit | Verdict | Wall time (8 cores) |
|---|---|---|---|---|
| core | `signoff run --release signoff/core.toml` | a37157a | SIGNOFF PASS | 33 s |
| top | `signoff run --release signoff/top.toml` | a37157a | SIGNOFF PASS | 5 min 9 s, of which the rc extraction 139 s |
| ldo | `signoff run --release signoff/ldo.toml` | a37157a | SIGNOFF PASS | 12 min 11 s, of which the spec rows 570 s and the three planted circuit faults 160 s |

The three ran one after the other in a clean clone of a37157a, and their folders were copied
into build/signoff/ for `make results`, `make datasheet` and `make plots`.

Every binding row is met at the three corners. `signoff/pending` holds the supply-rejection
stretch row, missed at tt (29.69 dB) and slow_cold (27.80 dB). A stretch row is printed and
gates nothing.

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
| `make layout` | the four drawn blocks and the top, `build/gds/error_amp.gds`, `ptat_bias.gds`, `bias_startup.gds`, `pass_stage.gds` and `ldo.gds` |
| `make layout-picture` | redraws `doc/core_layout.png` and `doc/ldo_layout.png` from the GDS |
| `make lef` | writes `build/lef/ldo.lef` with Magic from the top's GDS and copies it to `lef/ldo.lef`; `make build/lef/ldo.lef` builds it alone, as CI does |
| `signoff sim signoff/ldo.toml BENCH --corner tt` | one bench at one corner while designing. Run `make venv layout` first and put the venv first on the path (`export PATH=$PWD/build/venv/bin:$PATH`), because the benches' scripts run as python3 and the model bench needs the venv's packages; without them it stops and says so |
| `make test` | what CI runs: the gm/ID tables, the layout and the LEF in build/, the tests in `tests/`, then `signoff run` on `signoff/core.toml`, `signoff/ldo.toml` and `signoff/top.toml`, whole |
| `make crossings` | the short benches at the crossings of the specification's ranges, outside CI |
| `make model-sweep` | the loop model alone from -20 to 110 C at 1, 2, 5 and 10 mA and the three corners, with the PTAT bias and with a fixed 5 uA, outside CI. It writes `doc/model_sweep.csv`, `doc/ugf_vs_temp.png` and `doc/droop_vs_temp.png`, and fails if any point failed |
| `make release CONFIG=signoff/NAME.toml` | `signoff run --release` on a clean work tree, with its record in build/signoff/NAME/record.toml |
| `make overlap` | the worst phase margin with the extracted devices' gate overlap put back, recorded in `doc/overlap.txt`, outside CI |
| `make results` | rewrites the three tables of results from the last release runs |
| `make datasheet` | rewrites the characteristics, area and pin tables in `doc/datasheet.rst` from the last release runs and `lef/ldo.lef` |
| `make plots` | redraws the datasheet's curves (load step, loop gain, supply rejection, start-up, noise) from the last release run of ldo.toml, and copies the gm/ID plot into `doc/` |
| `.ci/run` | installs the apt packages it lacks, checks the tools and the kit, runs `make test`, and prints its run time and the three verdicts |

The tools are ngspice 45, Magic, Netgen, KLayout with its Python module, xschem (for the
symbol's test), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and `signoff`.

`.ci/run` on a fresh clone of c9d28a9 with an empty HOME took 1235 s (20 min 35 s) on 8
cores: the gm/ID tables, the layout, the LEF and the 179 tests, then the three configurations
whole, one after the other. signoff/ldo.toml's rows took 646 s and its faults 162 s;
signoff/top.toml's rc extraction took 136 s and its rows 324 s. The three verdicts were
SIGNOFF PASS. Every figure equalled the release runs' on a37157a except top_output at tt,
which moved by 0.04 uV. The lock check is N/A in a clone with nothing beside it. The run is
above the 15 minutes the plan expected: the same ldo.toml benches ran 1.5 to 2 times longer
a run than in the release on 74857ac (dc_error 4.6 against 2.9 s, startup 131 against 64 s),
and signoff/top.toml adds about 8 minutes.

## Documents

- `doc/design_notes.rst`: how the design works, each block, and every design failure met with
  its cause and fix.
- `doc/design_review.rst`: the cases found by the review of the plan and the bench or run that
  covers each.
- `doc/datasheet.rst`: the regulator as a user sees it, with pins, operating conditions,
  the electrical characteristics with the source and run of every figure, and the curves.
- `doc/model_sweep.csv`: the loop model's sweep over temperature and load, with the PTAT and
  a fixed bias, written by `make model-sweep`.
