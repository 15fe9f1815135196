#!/usr/bin/env bash
# ==========================================================================
# logic.sh                       benches of the calibration logic
# ==========================================================================
# Run from the project root. Works in $SIGNOFF_DIR, else build/logic.
set -u -o pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 1

rtl=$root/rtl/sbq_cal.sv
benches=$root/tests/logic

# build
for bench in sbq_cal_tb sbq_cal_reset_tb; do
  if ! iverilog -g2012 -Wall -o "$work/$bench.vvp" "$rtl" "$benches/$bench.sv" \
       > "$work/$bench.build.log" 2>&1; then
    cat "$work/$bench.build.log" >&2
    echo "build of $bench failed" >&2
    exit 1
  fi
done

# run
for bench in sbq_cal_tb sbq_cal_reset_tb; do
  if ! (cd "$work" && vvp -n "$bench.vvp") > "$work/$bench.log" 2>&1; then
    tail -20 "$work/$bench.log" >&2
    echo "run of $bench failed" >&2
    exit 1
  fi
done

# the logic in d_cosim around the biquad model
if ! python3 "$root/tests/logic/sbq_cal_model.py" "$work/model" > "$work/sbq_cal_model.log" 2>&1; then
  tail -20 "$work/sbq_cal_model.log" >&2
  echo "run of the model bench failed" >&2
  exit 1
fi

# figures: each must be present exactly once in its log
figure() {
  local log=$1 name=$2 values
  values=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
  if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
    echo "figure $name missing or repeated in $(basename "$log")" >&2
    return 1
  fi
  echo "$values"
}

main_failures=$(figure "$work/sbq_cal_tb.log" failures) || exit 1
reset_failures=$(figure "$work/sbq_cal_reset_tb.log" failures) || exit 1
unknown=$(figure "$work/sbq_cal_reset_tb.log" unknown_outputs) || exit 1
model_failures=$(figure "$work/sbq_cal_model.log" model_failures) || exit 1

grep '^FAIL\|^UNKNOWN' "$work/sbq_cal_tb.log" "$work/sbq_cal_reset_tb.log" "$work/sbq_cal_model.log" | head -20 >&2

echo "failures = $((main_failures + reset_failures + model_failures))"
echo "unknown_outputs = $unknown"
