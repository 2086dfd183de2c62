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

# ---- worst slack and violations ----------------------------------------------------------
python3 "$root/flow/figures.py" "$work/timing.log" "$reports/5_route_drc.rpt"
