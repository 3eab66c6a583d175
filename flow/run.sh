#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
rm -rf "$work"
mkdir -p "$work"

# FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" NL_ROOT="$root" \
     WORK_HOME="$work" FLOW_VARIANT=base > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" >&2; echo "error: the flow failed; see $work/flow.log" >&2; exit 1; }

# FIGURES
RESULTS="$work/results/ihp-sg13g2/nl_testctl/base" LOGS="$work/logs/ihp-sg13g2/nl_testctl/base" \
  openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -30 "$work/report.log" >&2; echo "error: the report failed; see $work/report.log" >&2; exit 1; }
grep -E '^(#|[a-z_]+ = )' "$work/report.log"
