#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build/logic"
# compile beside the target and move, so runs that start meanwhile never read half a file
scratch=$(mktemp "$root/build/logic/gv_loop.vvp.XXXXXX")
trap 'rm -f "$scratch"' EXIT
iverilog -g2012 -Wall -s gv_loop -y "$root/rtl" -Y .sv -o "$scratch" "$root/rtl/gv_loop.sv"
chmod 644 "$scratch"
mv -f "$scratch" "$root/build/logic/gv_loop.vvp"
# d_cosim loads gv_loop.vvp from the folder where ngspice runs. A copy, not a link: a missing file only
# warns ("mismatched XSPICE/co-simulator input counts") and the run goes on with the logic's outputs at 0.
for folder in "$@"; do
  mkdir -p "$folder"
  rm -f "$folder/gv_loop.vvp"
  cp "$root/build/logic/gv_loop.vvp" "$folder/gv_loop.vvp"
done
