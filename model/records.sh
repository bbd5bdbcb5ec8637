#!/bin/sh
# ------------------------------------------------------------------
# records.sh   Trim and overload records of the model at every corner
# ------------------------------------------------------------------

set -e
station=build/model/obj/welcs_station
runs=build/signoff/welcs.sim.model/spec/model
trim=benches/records/model_trim.txt
overload=benches/records/model_overload.txt
work=build/model/records
mkdir -p "$work"

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"
}

powers() {
    for code in 0 1 2 3 4 5 6 7; do
        printf ' %11.4e' "$(figure trim_power_code$code "$1")"
    done
}

{
    echo "# Trim task on the channel model, zero input, 1,048,576 conversions a code through the 2.0 to 3.33 MHz band-pass"
    echo "# Block parameters from the model bench at each corner (schematic). Powers in LSB^2."
    printf '%-8s %-6s %6s %9s' corner mode picked gain
    for code in 0 1 2 3 4 5 6 7; do printf ' %11s' "power_$code"; done
    echo
} >"$trim"
{
    echo "# Overload on the channel model at the code picked in trim mode: a -6 dBFS tone near 2.67 MHz, a 64-conversion"
    echo "# burst at +2 or +6 dBFS, then -6 dBFS again. Recovery counts the conversions after the burst until every code"
    echo "# stays within 0.5 LSB of the worst error seen before the burst."
    printf '%-8s %6s %9s %9s %12s %12s\n' corner picked snr_db bound_lsb recover_2dbfs recover_6dbfs
} >"$overload"

for corner in tt ss_cold ss_hot ff_hot; do
    # a missed row makes signoff sim fail, which the record still shows
    signoff sim signoff/welcs.toml model --corner "$corner" >"$work/$corner.log" 2>&1 || true
    folder=$runs/$corner
    cp "$folder/cpu.txt" "$work/$corner.cpu.txt"
    [ -s "$folder/params.txt" ] || { echo "records.sh: no model parameters at $corner" >&2; exit 1; }
    cp "$folder/params.txt" "$work/$corner.params.txt"
    cp "$folder/station.log" "$work/$corner.tmode.log"
    "$station" +model_params="$work/$corner.params.txt" +run=trim_plain >"$work/$corner.plain.log"
    for mode in tmode plain; do
        log=$work/$corner.$mode.log
        picked=$(figure picked_code "$log")
        printf '%-8s %-6s %6s %9.4f' "$corner" "$mode" "$picked" "$(figure picked_gain "$log")" >>"$trim"
        powers "$log" >>"$trim"
        echo >>"$trim"
    done
    picked=$(figure picked_code "$work/$corner.tmode.log")
    "$station" +model_params="$work/$corner.params.txt" +run=overload +trim="$picked" >"$work/$corner.overload.log"
    snr=$(awk '$1 == "snr_db" { print $3 }' "$folder/command.log")
    printf '%-8s %6s %9.2f %9.2f %12s %12s\n' "$corner" "$picked" "$snr" \
        "$(figure overload_bound_lsb "$work/$corner.overload.log")" \
        "$(figure recovery_plus2dbfs "$work/$corner.overload.log")" \
        "$(figure recovery_plus6dbfs "$work/$corner.overload.log")" >>"$overload"
done
cat "$trim" "$overload"
