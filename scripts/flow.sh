#!/usr/bin/env bash
# ==========================================================================
# flow.sh                        sbq_cal through the stock ORFS flow
# ==========================================================================
# Usage: scripts/flow.sh WORK_DIR   (from the project's root)
set -u -o pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_DIR" >&2
  exit 2
fi

root=$(pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd) || exit 1

case "$work/" in
  "$root"/build/*) ;;
  "$root"/*) echo "flow: $work lies in the committed tree" >&2; exit 1 ;;
esac

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: no ORFS Makefile under FLOW_HOME" >&2
  exit 1
fi

make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  SBQ_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish > "$work/flow.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
  tail -30 "$work/flow.log" >&2
  echo "flow: make finish exited $status" >&2
  exit 1
fi
