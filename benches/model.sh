#!/bin/sh
# ------------------------------------------------------------------
# model.sh   Block runs, then the channel model at one corner
# ------------------------------------------------------------------

set -e
root=$(pwd)
station=$root/build/model/obj/welcs_station
[ -x "$station" ] || { echo "model.sh: $station is not built (make all)" >&2; exit 2; }
cd "$SIGNOFF_DIR"
cp "$root/spice/welcs_chargeamp.spice" "$root/benches/model_fixture.spice" .

# ------------------------------------------------------------------
# Block simulations at this corner
# ------------------------------------------------------------------

rm -f gain.txt noise.txt caps.txt decisions.txt params.txt codes.txt
for deck in model_gain model_noise model_caps model_comparator; do
    if ! ngspice -b "$root/benches/$deck.sp" >"$deck.log" 2>&1; then
        echo "model.sh: ngspice failed on $deck, see $SIGNOFF_DIR/$deck.log" >&2
        exit 1
    fi
done
/usr/bin/python3 "$root/meas/model_params.py" "$SIGNOFF_DIR" >params.log
cat params.log

# ------------------------------------------------------------------
# Trim task and tone record on the model
# ------------------------------------------------------------------

"$station" +model_params=params.txt +run=model +codes=codes.txt >station.log
grep ' = ' station.log
picked=$(awk '$1 == "picked_code" { print $3 }' station.log)
[ -n "$picked" ] || { echo "model.sh: the trim task picked no code" >&2; exit 1; }
awk -v code="$picked" '$1 == "gain_code" code { print "picked_gain_spice =", $3 }' params.log
/usr/bin/python3 "$root/meas/model_snr.py" "$SIGNOFF_DIR"
