#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------
# seqflow.sh: sequencer through the stock flow, then its figures
# ---------------------------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build}/flow"

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "seqflow: FLOW_HOME holds no flow Makefile" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "seqflow: PDK_ROOT holds no sky130A" >&2; exit 1; }

# Fresh run
# Every figure must come from this run, so the work folder starts empty.
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" >make.log 2>&1); then
  tail -n 40 "$work/make.log" >&2
  echo "seqflow: the flow failed (log in $work/make.log)" >&2
  exit 1
fi

# Figures
python3 scripts/flow_figures.py "$work" retreg_seq
