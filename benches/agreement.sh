#!/bin/sh
# ------------------------------------------------------------------
# agreement.sh   Transistor channel and model on one input at tt
# ------------------------------------------------------------------

set -e
root=$(pwd)
station=$root/build/model/obj/welcs_station
[ -x "$station" ] || { echo "agreement.sh: $station is not built (make all)" >&2; exit 2; }
cd "$SIGNOFF_DIR"
rm -f channel.txt inputs.txt transistor.txt replay.txt model_codes.txt
. "$root/benches/model_blocks.sh"

# transistor channel
for level in welcs_sampler welcs_chargeamp welcs_channel; do cp "$root/spice/$level.spice" .; done
cp "$root/benches/welcs_stimulus.spice" .
sed -e "s#\$ROOT#$root#" "$root/spice/welcs_logic.spice" >welcs_logic.spice
if ! ngspice -b "$root/benches/agreement.sp" >agreement.log 2>&1; then
    echo "agreement.sh: ngspice failed on the channel, see $SIGNOFF_DIR/agreement.log" >&2
    exit 1
fi
/usr/bin/python3 "$root/meas/agreement.py" inputs "$SIGNOFF_DIR"

# the model on the same samples, without noise, since the transient has none
"$station" +model_params=params.txt +run=replay +inputs=inputs.txt +codes=model_codes.txt \
    $(cat replay.txt) +silent >station.log
/usr/bin/python3 "$root/meas/agreement.py" compare "$SIGNOFF_DIR"
