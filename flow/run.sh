#!/usr/bin/env bash
# ==========================================================================================
# run.sh  stock flow of the search logic, slack and violations
# ==========================================================================================
set -euo pipefail

root=$(pwd)
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

# abc in Yosys hangs where TMPDIR is long and TERM is unset
export TMPDIR=/tmp
export TERM=${TERM:-dumb}
export JD_ROOT="$root"

# ---- stock flow, RTL to routed GDS ---------------------------------------------------------
make -s -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$(nproc)" \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow: stock flow failed" >&2; exit 1; }

# ---- timing at slow and fast with 5 % derate ---------------------------------------------
results="$work/results/sky130hd/jd_search/base"
reports="$work/reports/sky130hd/jd_search/base"
export JD_RESULTS="$results"
openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing.log" 2>&1 \
    || { tail -n 20 "$work/timing.log"; echo "flow: timing script failed" >&2; exit 1; }
grep -E '^(setup|hold)_slack_(slow|fast)_ns = ' "$work/timing.log"

setup=$(awk -F' = ' '/^setup_slack_(slow|fast)_ns = /{print $2}' "$work/timing.log" | sort -g | head -n 1)
hold=$(awk -F' = ' '/^hold_slack_(slow|fast)_ns = /{print $2}' "$work/timing.log" | sort -g | head -n 1)
[ -n "$setup" ] && [ -n "$hold" ] || { echo "flow: no slack in the timing log" >&2; exit 1; }

# ---- routing and antenna violations ------------------------------------------------------
drc_report="$reports/5_route_drc.rpt"
[ -f "$drc_report" ] || { echo "flow: no route DRC report" >&2; exit 1; }
route_violations=$(grep -c '^ *violation type' "$drc_report" || true)
antenna_violations=$(awk -F': *' '/^antenna_violations = /{print $2}' "$work/timing.log")
[ -n "$antenna_violations" ] || { echo "flow: no antenna count in the timing log" >&2; exit 1; }

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $route_violations"
echo "antenna_violations = $antenna_violations"
echo "violations = $(( route_violations + antenna_violations ))"
