# Small configuration for the datasheet table's tests

[[cell]]
name = "error_amp"
layout = "build/gds/error_amp.gds"

[[bench]]
name = "load_step"
deck = "benches/load_step.sp"

[[bench]]
name = "latchup_error_amp"
command = "$PYTHON_EXE layout/latchup.py --netlist $SIGNOFF_NETLIST build/gds/error_amp.gds"
cell = "error_amp"
no_corners = "a layout rule is the same at every corner"

[[spec]]
name = "droop"
figure = "load_step.droop_mv"
max = 100
unit = "mV"

[[spec]]
name = "phase_margin"
figure = "loop_gain.pm_deg"
min = 45
unit = "deg"
at = {iload = [0.001, 0.01]}

[[spec]]
name = "noise"
figure = "noise.density_nv"
max = 150
unit = "nV/rtHz"

[[spec]]
name = "lu_b_error_amp"
figure = "latchup_error_amp.error_amp_um"
max = 20
unit = "um"
corners = ["tt"]

[[spec]]
name = "pass_headroom"
figure = "pass_op.vsg_v"
max = 1.07
unit = "V"
corners = ["slow_cold"]

[[spec]]
name = "recovery"
figure = "load_step.settle_us"
max = 2
unit = "us"

[[spec]]
name = "model_pm"
figure = "model.pm_error_deg"
max = 8
unit = "deg"

[[bench]]
name = "ctrl_bench"
command = "sh benches/icarus.sh ctrl_bench failures benches/ctrl_bench.sv benches/regulator_model.sv rtl/ldo_ctrl.sv"
no_corners = "a logic bench in Icarus"

[[spec]]
name = "ctrl_bench_failures"
figure = "ctrl_bench.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "modes_function"
figure = "modes_function.excursion_mv"
max = 100
unit = "mV"
