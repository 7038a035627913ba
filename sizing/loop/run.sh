#!/usr/bin/env bash
# usage: sizing/loop/run.sh DECK CORNER VSUP TEMP [SEED]
# Fills the deck placeholders and runs it under kitsim in build/B.
set -euo pipefail
cd "$(dirname "$0")/../.."
deck=${1:?deck}; corner=${2:?corner}; vsup=${3:?vsup}; temp=${4:?temp}; seed=${5:-1}
name=$(basename "$deck" .sp).$corner.$vsup.$temp.$seed
mkdir -p build/B/decks
sed -e "s|VSUP|$vsup|g; s|TEMP|$temp|g; s|SEED|$seed|g; s|XS/|$PWD/build/xschem/|g; s|LOOP/|$PWD/sizing/loop/|g; s|BENCHES/|$PWD/benches/|g" \
  "$deck" > build/B/decks/$name.sp
/usr/bin/time -f "cpu %U s" -o build/B/decks/$name.time scripts/kitsim "$corner" build/B/decks/$name.sp build/B/$name
cat build/B/decks/$name.time
