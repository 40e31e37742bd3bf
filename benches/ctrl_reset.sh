#!/bin/sh
# ldo_ctrl's reset with unknown inputs, in Icarus
root=$(pwd)
out=${SIGNOFF_DIR:-$(mktemp -d)}
cd "$out" || exit 1

# ldo_ctrl has no timescale of its own and needs none, as it has no delays
iverilog -g2012 -Wall -Wno-timescale -o ctrl_reset.vvp "$root/benches/ctrl_reset.sv" \
    "$root/rtl/ldo_ctrl.sv" || exit 1

vvp -n ctrl_reset.vvp >ctrl_reset.log 2>&1
status=$?
cat ctrl_reset.log
if [ "$status" -ne 0 ]; then
    echo "vvp exited with $status" >&2
    exit 1
fi

if [ "$(grep -Ec '^unknown_outputs = [0-9]+$' ctrl_reset.log)" -ne 1 ]; then
    echo "no unknown_outputs line in ctrl_reset.log" >&2
    exit 1
fi
