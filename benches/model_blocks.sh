# ------------------------------------------------------------------
# model_blocks.sh   Block runs that give the model its parameters
# ------------------------------------------------------------------

# Sourced by the model and agreement benches, in the run folder, with
# root set to the project's root.
cp "$root/spice/welcs_chargeamp.spice" "$root/benches/model_fixture.spice" .
rm -f gain.txt noise.txt caps.txt compnoise.txt decisions.txt params.txt cpu.txt
for deck in model_gain model_noise model_caps model_compnoise model_comparator; do
    if ! /usr/bin/time -a -o cpu.txt -f "$deck %U %S" ngspice -b "$root/benches/$deck.sp" >"$deck.log" 2>&1; then
        echo "ngspice failed on $deck, see $SIGNOFF_DIR/$deck.log" >&2
        exit 1
    fi
done
if ! /usr/bin/python3 "$root/meas/model_params.py" "$SIGNOFF_DIR" >params.log; then
    cat params.log
    exit 1
fi
cat params.log
