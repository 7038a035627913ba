#!/usr/bin/env bash
# usage: sizing/loop/mismatch.sh FIRST LAST
# Runs the mismatch deck at tt, 3.3 V, 27 C for seeds FIRST..LAST straight under ngspice,
# because kitsim would load the plain mos_tt library ahead of the mismatch one.
set -euo pipefail
cd "$(dirname "$0")/../.."
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
for seed in $(seq "${1:?first}" "${2:?last}"); do
  run=build/B/mismatch.$seed
  rm -rf "$run"; mkdir -p "$run"
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for lib in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $models/osdi/$lib.osdi"; done
  } > "$run/.spiceinit"
  sed -e "s|VSUP|3.3|g; s|TEMP|27|g; s|SEED|$seed|g; s|XS/|$PWD/build/xschem/|g; s|LOOP/|$PWD/sizing/loop/|g; s|BENCHES/|$PWD/benches/|g; s|MODELS/|$models/models/|g" \
    sizing/loop/mismatch.sp > "$run/run.sp"
  (cd "$run" && /usr/bin/time -f "cpu %U s" -o cpu.txt ngspice -b run.sp > run.log 2>&1)
  awk -v s="$seed" '$1 == "iq" {iq = $3} $1 == "dxy" {d = $3} $1 == "err" {e = $3} END {printf "%d %.4e %.2f %.2e\n", s, iq, e, d}' "$run/run.log" | tr '\n' ' '
  cat "$run/cpu.txt"
done
