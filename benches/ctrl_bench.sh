#!/bin/sh
# ldo_ctrl's testbench in Icarus
root=$(pwd)
out=${SIGNOFF_DIR:-$(mktemp -d)}
cd "$out" || exit 1

# ldo_ctrl has no timescale of its own and needs none, as it has no delays
iverilog -g2012 -Wall -Wno-timescale -o ctrl_bench.vvp "$root/benches/ctrl_bench.sv" \
    "$root/benches/regulator_model.sv" "$root/rtl/ldo_ctrl.sv" || exit 1

vvp -n ctrl_bench.vvp >ctrl_bench.log 2>&1
status=$?
cat ctrl_bench.log
if [ "$status" -ne 0 ]; then
    echo "vvp exited with $status" >&2
    exit 1
fi

# exactly one figure line
if [ "$(grep -Ec '^failures = [0-9]+$' ctrl_bench.log)" -ne 1 ]; then
    echo "no failures line in ctrl_bench.log" >&2
    exit 1
fi
