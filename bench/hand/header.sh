#!/usr/bin/env bash
# Writes a corner header and an ngspice start-up file into a run folder, for decks run by hand.
# Usage: bench/hand/header.sh CORNER FOLDER
# CORNER: tt, ss_hot, ff_cold, or a crossing that the specification's ranges allow: ss_cold (slow, cold),
# ff_hot_low (fast, hot, low supply), ss_bcs and ff_wcs (passives against the transistors).
set -euo pipefail
corner=$1
folder=$2
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  tt)      process=tt; passive=typ; vdd=1.2;  temp=27 ;;
  ss_hot)  process=ss; passive=wcs; vdd=1.14; temp=125 ;;
  ff_cold) process=ff; passive=bcs; vdd=1.26; temp=-40 ;;
  ss_cold) process=ss; passive=wcs; vdd=1.14; temp=-40 ;;
  ff_hot_low) process=ff; passive=bcs; vdd=1.14; temp=125 ;;
  ss_bcs)  process=ss; passive=bcs; vdd=1.14; temp=125 ;;
  ff_wcs)  process=ff; passive=wcs; vdd=1.26; temp=-40 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
mkdir -p "$folder"
cat > "$folder/header.spice" <<END
* corner $corner
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerRES.lib res_$passive
.lib $models/cornerCAP.lib cap_$passive
.temp $temp
.param vdd=$vdd
END
cat > "$folder/.spiceinit" <<END
set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
END
