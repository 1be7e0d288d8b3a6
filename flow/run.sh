#!/usr/bin/env bash
# usage: flow/run.sh WORK_FOLDER [ORFS TARGET...]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 WORK_FOLDER [TARGET...]" >&2
  exit 2
fi

here="$(cd "$(dirname "$0")" && pwd)"
work="$1"
shift
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES="${NUM_CORES:-2}"

cd "$work"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" \
  "${@:-finish}"
