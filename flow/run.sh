#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : the loop logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# usage: flow/run.sh WORK_FOLDER [make target]
set -euo pipefail

flow_dir="$(cd "$(dirname "$0")" && pwd)"
work="$(mkdir -p "$1" && cd "$1" && pwd)"
shift

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs with a long TMPDIR or without a terminal type.
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"
[ "$TERM" = dumb ] && export TERM=xterm
export NUM_CORES="${NUM_CORES:-2}"
export WORK_HOME="$work"

cd "$work"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES="$NUM_CORES" "${@:-finish}"
