#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   level_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# usage: flow/run.sh WORK_FOLDER [synth | report]
#   synth    synthesis only (results/.../1_2_yosys.v)
#   report   through detailed routing and the flow's final report (default)
# Extra make variables may follow, e.g. NUM_CORES=2.

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER [synth | report]}
stage=${2:-report}
[ $# -ge 2 ] && shift 2 || shift $#

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

mkdir -p "$work"
work=$(cd "$work" && pwd)

case $stage in
    synth)  target=synth ;;
    report) target=$work/logs/sky130hd/level_ctrl/base/6_report.log ;;
    *)      echo "run.sh: unknown stage $stage" >&2; exit 2 ;;
esac

# The flow writes scratch files into the folder it runs in, so it runs in
# the work folder and never in FLOW_HOME.
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 "$@" "$target"
