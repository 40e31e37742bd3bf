#!/bin/sh
# ldo_ctrl through the stock OpenROAD flow, then worst slack at each corner
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
out=${SIGNOFF_DIR:-$root/build/ctrl_flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

fail() {
    echo "ctrl_flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow under FLOW_HOME"
command -v openroad >/dev/null || fail "openroad not found"

# The tools keep caches and settings under HOME, which must stay untouched.
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects" "$out/home"
mkdir -p "$out/home"
mkdir -m 700 "$out/home/run"
export HOME="$out/home" XDG_CACHE_HOME="$out/home/.cache" XDG_CONFIG_HOME="$out/home/.config"
export XDG_RUNTIME_DIR="$out/home/run"
export PYTHONDONTWRITEBYTECODE=1

# stock flow
cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$out" \
    NUM_CORES=1 finish >"$out/flow.log" 2>&1 || {
    tail -n 30 "$out/flow.log" >&2
    fail "the stock flow stopped, see $out/flow.log"
}

results=$out/results/ihp-sg13g2/ldo_ctrl/base
logs=$out/logs/ihp-sg13g2/ldo_ctrl/base
export RESULTS_DIR="$results" CTRL_SDC_FILE="$flow/constraint.sdc"

# one corner a session
for corner in slow fast; do
    case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CORNER_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/$lib" \
        openroad -no_init -no_splash -threads 1 -exit "$flow/corner_slack.tcl" \
        >"$out/slack_$corner.log" 2>&1 || {
        tail -n 20 "$out/slack_$corner.log" >&2
        fail "timing at the $corner corner stopped"
    }
done

# The figure must be one line "name = number" in its log.
figure() {
    value=$(sed -n "s/^$2 = \(-\{0,1\}[0-9][0-9]*\(\.[0-9]*\)\{0,1\}\)\$/\1/p" "$3")
    [ -n "$value" ] && [ "$(echo "$value" | wc -l)" -eq 1 ] || fail "$1 missing from $3"
    echo "$1 = $value"
}

python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print("route_violations =", int(metrics["detailedroute__route__drc_errors"]))
print("antenna_violations =", int(metrics["detailedroute__antenna__violating__nets"]))
' "$logs/5_2_route.json" >"$out/route.log" || fail "no violation count from detailed routing"

figure route_violations route_violations "$out/route.log"
figure antenna_violations antenna_violations "$out/route.log"
figure setup_slack_slow_ns setup_slack_ns "$out/slack_slow.log"
figure hold_slack_slow_ns hold_slack_ns "$out/slack_slow.log"
figure setup_slack_fast_ns setup_slack_ns "$out/slack_fast.log"
figure hold_slack_fast_ns hold_slack_ns "$out/slack_fast.log"
figure cell_count cell_count "$out/slack_slow.log"
figure cell_count_all cell_count_all "$out/slack_slow.log"
figure area_um2 area_um2 "$out/slack_slow.log"
figure core_area_um2 core_area_um2 "$out/slack_slow.log"
figure utilisation_pct utilisation_pct "$out/slack_slow.log"
