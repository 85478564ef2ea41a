#!/usr/bin/env bash
# prints route_violations, setup_slack_ns, hold_slack_ns (doc/design.md, Burst sequencer)
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=build/flow
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow at FLOW_HOME"; exit 1; }

rm -rf "$work"
mkdir -p "$work"
t0=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
     NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: make finish failed ($work/flow.log)"
  exit 1
fi
echo "flow: finish in $(( $(date +%s) - t0 )) s"
python3 flow/figures.py "$work"
