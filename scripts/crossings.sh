#!/bin/bash
# ============================================================================
# scripts/crossings.sh             block benches at the range crossings
# ============================================================================
# scripts/crossings.sh [BENCH...]
#
# Runs each block bench once at each of the four crossings of the supply and
# temperature ranges with the process corners that the locked corners leave
# out, one bench at one corner at a time, through `signoff sim`. The run
# configuration includes signoff/shelfbiquad.toml, so the cells, the drawn
# conveyor's extraction and every row are the sign-off's own. Each run keeps
# its command, output and folder under build/crossings/, or CROSSINGS_OUT if
# set. Run from the project's root. The script exits non-zero if any run
# fails or misses a row.

set -u

benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(ota conveyor loops dac vcm comparator lag startup)
crossings=(x1_ss_cold_hi x2_ff_hot_lo x3_ff_rcwcs x4_ss_rcbcs)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=${PDK:-ihp-sg13g2}
command -v signoff >/dev/null || { echo "error: signoff not found" >&2; exit 1; }
[ -f signoff/shelfbiquad.toml ] || { echo "error: run from the project's root" >&2; exit 1; }

out=${CROSSINGS_OUT:-build/crossings}
mkdir -p "$out"
config=$out/crossings.toml

# ---- configuration ----------------------------------------------------------
# X1 and X2 keep rhigh and cmim typical; X3 and X4 set the passives against
# the MOS at 1.2 V and 27 C, so the skew alone moves the figures.
cat > "$config" <<'EOF'
include = "signoff/shelfbiquad.toml"

[[corner]]
name = "x1_ss_cold_hi"
process = "ss"
vdd = 1.32
temp = 0

[[corner]]
name = "x2_ff_hot_lo"
process = "ff"
vdd = 1.08
temp = 70

[[corner]]
name = "x3_ff_rcwcs"
process = "ff"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"

[[corner]]
name = "x4_ss_rcbcs"
process = "ss"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"
EOF

# A block bench that the sign-off does not list yet runs from its deck alone.
listed=$(python3 -c 'import sys, tomllib; print(" ".join(b["name"] for b in tomllib.load(open(sys.argv[1], "rb")).get("bench", [])))' signoff/shelfbiquad.toml) || exit 1
for bench in "${benches[@]}"; do
  if [[ " $listed " != *" $bench "* ]]; then
    [ -f "benches/$bench.sp" ] || { echo "error: no bench $bench" >&2; exit 1; }
    printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n' "$bench" "$bench" >> "$config"
  fi
done
signoff validate "$config" || exit 1

# ---- runs -------------------------------------------------------------------

failed=0
for bench in "${benches[@]}"; do
  for corner in "${crossings[@]}"; do
    run=$out/$bench.$corner
    cmd=(signoff sim "$config" "$bench" --corner "$corner" -j 1 --out "$run")
    echo "$(date -u +%Y-%m-%dT%H:%M:%SZ) ${cmd[*]}" | tee "$run.txt"
    "${cmd[@]}" >> "$run.txt" 2>&1
    status=$?
    grep -E "^($bench |row )" "$run.txt"
    if [ $status -ne 0 ] || grep -qE '^row .*(missed|not measured)' "$run.txt" || ! grep -q "^$bench $corner:" "$run.txt"; then
      echo "FAILED: $bench at $corner (exit $status), see $run.txt"
      failed=1
    fi
  done
done
exit $failed
