#!/usr/bin/env bash
# weapex_logic through the stock OpenROAD flow, with its routing, slack and power figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-$root/build/flow}
work=$(realpath -m "$work")
variant=base
design=weapex_logic
results=$work/results/sky130hd/$design/$variant
reports=$work/reports/sky130hd/$design/$variant
logs=$work/logs/sky130hd/$design/$variant
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# flow
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
mkdir -p "$work"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      FLOW_VARIANT=$variant NUM_CORES=1)
if ! "${flow[@]}" finish drc > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" \
            "$reports/6_drc_count.rpt"; do
    [[ -f $file ]] || { echo "missing report: $file" >&2; exit 1; }
done

# routing, antenna and DRC violations
# The router's metrics give its last iteration's count and the antenna check
# after it. The KLayout deck's count covers the final GDS.
route=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins"]
print(sum(int(metrics[key]) for key in keys))
PY
)
drc=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
[[ $route =~ ^[0-9]+$ && $drc =~ ^[0-9]+$ ]] || { echo "unreadable violation counts" >&2; exit 1; }
echo "route_violations = $((route + drc))"

# slack, one corner each
sta() {
    STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc STA_LIB=$libs/$2 STA_FIGURE=$3 \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$1.log" 2>&1 \
        || { tail -n 20 "$work/sta_$1.log" >&2; echo "STA failed at $1" >&2; exit 1; }
}
figure() {
    local value
    value=$(grep -oP "^$2 = \K-?[0-9.]+(e[-+]?[0-9]+)?$" "$work/sta_$1.log" | tail -n 1 || true)
    [[ -n $value ]] || { echo "no $2 in $work/sta_$1.log" >&2; exit 1; }
    echo "$value"
}
for corner in slow:sky130_fd_sc_hd__ss_100C_1v60.lib fast:sky130_fd_sc_hd__ff_n40C_1v95.lib; do
    name=${corner%%:*}
    sta "$name" "${corner#*:}" slack
    slack=$(figure "$name" worst_ns)
    echo "slack_${name}_ns = $slack"
done

# power at the typical corner
sta typical sky130_fd_sc_hd__tt_025C_1v80.lib power
power=$(figure typical power_nw)
echo "seq_power_nw = $power"
