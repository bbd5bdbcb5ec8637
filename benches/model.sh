#!/bin/sh
# ------------------------------------------------------------------
# model.sh   Block runs, then the channel model at one corner
# ------------------------------------------------------------------

set -e
root=$(pwd)
station=$root/build/model/obj/welcs_station
[ -x "$station" ] || { echo "model.sh: $station is not built (make all)" >&2; exit 2; }
cd "$SIGNOFF_DIR"
rm -f codes.txt station.log
. "$root/benches/model_blocks.sh"

# trim task, then the tone record at its pick
/usr/bin/time -a -o cpu.txt -f "station %U %S" \
    "$station" +model_params=params.txt +run=model +codes=codes.txt >station.log
grep ' = ' station.log
picked=$(awk '$1 == "picked_code" { print $3 }' station.log)
[ -n "$picked" ] || { echo "model.sh: the trim task picked no code" >&2; exit 1; }
awk -v code="$picked" '$1 == "gain_code" code { print "picked_gain_spice =", $3 }' params.log
/usr/bin/python3 "$root/meas/model_snr.py" "$SIGNOFF_DIR"
