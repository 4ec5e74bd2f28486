#!/usr/bin/env bash
# Runs one project deck by hand at one corner, in its own folder, the way signoff would: the corner's models
# first, then the deck with $ROOT set to the project. Usage: bench/hand/run.sh CORNER DECK FOLDER
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=$1
deck=$2
folder=$3
"$root/bench/hand/header.sh" "$corner" "$folder"
{
  echo "* $(basename "$deck") at $corner"
  echo ".include header.spice"
  tail -n +2 "$deck" | sed "s#\$ROOT#$root#g"
} > "$folder/run.sp"
cd "$folder"
ngspice -b run.sp > run.log 2>&1 || { tail -n 20 run.log >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true
