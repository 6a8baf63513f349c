#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow/run.sh: nosh_logic through the stock OpenROAD flow, then STA
# ----------------------------------------------------------------------------
# Usage: flow/run.sh WORK_HOME   (a folder outside the sources, e.g. build/flow)
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/.." && pwd)"
work="${1:?usage: flow/run.sh WORK_HOME}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set: the stock OpenROAD flow folder}"

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  NOSH_ROOT="$root" NOSH_FLOW="$here" > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }
echo "flow_minutes = $(( ($(date +%s) - start + 30) / 60 ))" > "$work/flow_time.txt"

res="$work/results/ihp-sg13g2/nosh_logic/base"
for c in slow fast typ; do
  NOSH_CORNER=$c NOSH_RESULTS="$res" NOSH_SDC="$here/constraint.sdc" \
    openroad -no_init -no_splash -threads 2 -exit "$here/sta.tcl" > "$work/sta_$c.log" 2>&1 \
    || { tail -20 "$work/sta_$c.log"; exit 1; }
done
