#!/bin/sh
# One of ldo_ctrl's Icarus benches: icarus.sh BENCH FIGURE SOURCE...
# The run must print exactly one line "FIGURE = N".
bench=$1
figure=$2
shift 2
root=$(pwd)
out=${SIGNOFF_DIR:-$(mktemp -d)}

sources=""
for source in "$@"; do
    sources="$sources $root/$source"
done
cd "$out" || exit 1

# ldo_ctrl has no timescale of its own and needs none, as it has no delays
iverilog -g2012 -Wall -Wno-timescale -o "$bench.vvp" $sources || exit 1

vvp -n "$bench.vvp" >"$bench.log" 2>&1
status=$?
cat "$bench.log"
if [ "$status" -ne 0 ]; then
    echo "vvp exited with $status" >&2
    exit 1
fi

# vvp goes on after a run-time error and still exits 0
if grep -Eq '^(VVP ERROR|ERROR:)' "$bench.log"; then
    echo "vvp reported an error in $bench.log" >&2
    exit 1
fi

if [ "$(grep -Ec "^$figure = [0-9]+\$" "$bench.log")" -ne 1 ]; then
    echo "no $figure line in $bench.log" >&2
    exit 1
fi
