#!/usr/bin/env bash
# Runs the quiescent, loop-gain and start-up decks at the five corners and prints one row each.
set -euo pipefail
cd "$(dirname "$0")/../.."
value() { awk -v k="$1" '$1 == k && $2 == "=" {v = $3} END {print v}' "$2"; }
printf "%-14s %9s %7s %8s %6s %6s %9s %9s %9s\n" corner iq_mA err_% fc_MHz pm gm tstart_us vcas_d cpu_s
for c in "tt 3.3 27" "ss 3.0 85" "ss 3.0 -40" "ff 3.6 85" "ff 3.6 -40"; do
  set -- $c
  cpu=0
  for deck in quiescent loopgain startup; do
    sizing/loop/run.sh sizing/loop/$deck.sp $1 $2 $3 > /dev/null
    cpu=$(awk -v a="$cpu" '{print a + $2}' build/B/decks/$deck.$1.$2.$3.1.time)
  done
  q=build/B/quiescent.$1.$2.$3.1/run.log; l=build/B/loopgain.$1.$2.$3.1/run.log; s=build/B/startup.$1.$2.$3.1/run.log
  printf "%-14s %9.3f %7.2f %8.2f %6.1f %6.1f %9.2f %9.3f %9.1f\n" "$1 $2 $3" \
    "$(value iq $q | awk '{print $1 * 1000}')" "$(value err $q)" "$(value fc $l | awk '{print $1 / 1e6}')" \
    "$(value pm $l)" "$(value gm $l)" "$(value tsettle $s | awk '{print $1 * 1e6}')" "$(value vcas_d $q)" "$cpu"
done
