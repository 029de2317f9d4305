#!/bin/sh
# Stock ORFS flow for vqc_ctrl: flow/run_flow.sh OUT [TARGET]
set -eu
if [ $# -lt 1 ]; then
  echo "usage: $0 OUT [TARGET]" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
here=$(cd "$(dirname "$0")" && pwd)
out=$(realpath -m "$1")
mkdir -p "$out"

# Every output, yosys-abc's scratch files included, stays out of $FLOW_HOME.
export TMPDIR=/tmp

# Under make -j the jobserver reaches the flow's own make, whose steps then race for each
# other's files (2_1_floorplan.sdc missing), so the flow runs on its own flags.
unset MAKEFLAGS MFLAGS MAKELEVEL
exec make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$out" NUM_CORES=2 "${2:-finish}"
