#!/usr/bin/env bash
# ==========================================================================
# flow.sh                        sbq_cal routed and timed at two corners
# ==========================================================================
# Run from the project's root. Works in $SIGNOFF_DIR, else build/flow.
set -u -o pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work" || exit 1

lib_dir=${FLOW_HOME:-}/platforms/ihp-sg13g2/lib
slow_lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib

bash "$root/scripts/flow.sh" "$work/orfs" || exit 1

results=$work/orfs/results/ihp-sg13g2/sbq_cal/base
logs=$work/orfs/logs/ihp-sg13g2/sbq_cal/base

# ---- detailed routing --------------------------------------------------------

violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
with open(sys.argv[1]) as handle:
    value = json.load(handle)["detailedroute__route__drc_errors"]
if not isinstance(value, int) or value < 0:
    sys.exit("route violations not a count: %r" % (value,))
print(value)
PY
) || { echo "no violation count in $logs/5_2_route.json" >&2; exit 1; }

# ---- one corner at a time ----------------------------------------------------

# OpenRCX's one rule set gives the routed parasitics for both corners.
slack() {
  local corner=$1 lib=$2 log=$work/timing_$1.log setup hold
  if ! SBQ_ODB=$results/6_final.odb SBQ_SPEF=$results/6_final.spef SBQ_LIB=$lib \
       SBQ_SDC=$root/flow/sbq_cal.sdc SBQ_CORNER=$corner \
       openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$log" 2>&1; then
    tail -20 "$log" >&2
    echo "timing at $corner failed" >&2
    return 1
  fi
  if grep -q '^\[ERROR' "$log"; then
    grep '^\[ERROR' "$log" >&2
    return 1
  fi
  setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
  hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
  if [ "$(printf '%s\n' "$setup" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$hold" | grep -c .)" -ne 1 ]; then
    echo "slack at $corner missing or repeated in $log" >&2
    return 1
  fi
  echo "$corner setup $setup ns, hold $hold ns" >&2
  python3 -c "import sys; print('%.4f' % min(float(sys.argv[1]), float(sys.argv[2])))" "$setup" "$hold"
}

slow=$(slack slow "$slow_lib") || exit 1
fast=$(slack fast "$fast_lib") || exit 1

echo "route_violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
