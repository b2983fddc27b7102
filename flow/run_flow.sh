#!/usr/bin/env bash
# Stock ORFS asap7 flow on the training logic: run_flow.sh BUILD_FOLDER [NUM_CORES [TARGET]]
set -euo pipefail

if [[ $# -lt 1 ]]; then
  echo "usage: $0 BUILD_FOLDER [NUM_CORES [TARGET]]" >&2
  exit 2
fi
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "run_flow.sh: FLOW_HOME does not hold the ORFS flow" >&2
  exit 1
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
cores=${2:-2}

# make's default target ends with the final report; the flow's lvs target is never called
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores" ${3:+"$3"}
