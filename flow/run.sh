#!/usr/bin/env bash
# usage: flow/run.sh WORK_HOME [ORFS target ...]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
[ $# -ge 1 ] || { echo "usage: $0 WORK_HOME [target ...]" >&2; exit 2; }
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift
# yosys's abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
# the flow writes only under WORK_HOME, and runs from there
cd "$work"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work" "${@:-finish}"
