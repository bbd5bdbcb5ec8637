# Block benches at the crossed corners

## What was run

`make crossed` ran each block's short benches (comparator, chargegain, cmfb_loop, lfnoise, startup, sar_static,
switch_ron, cdac_timing) once on the schematic at the nine crossings of benches/crossed.toml: fast and hot at
1.7 V, fast and cold, slow and cold at 1.9 V, slow and cold with resistors and capacitors at their low corner,
fast and hot with them at their high corner, and the four skewed processes sf and fs, cold at 1.7 V and hot at
1.9 V. The record is benches/records/crossed.md. The channel, shaping and power benches were not run there.

## What failed

| Row | Worst at a crossing | Limit | Where |
|---|---|---|---|
| sar_static_code | 2.1 LSB (1.1 at ss_cold_1v9 and sf_cold) | at most 1.0 LSB | ss_cold_lowrc |
| ron_cdac | 1.504 kOhm | at most 1.5 kOhm | ss_cold_lowrc |
| loop_noise | 318 uV (352 uV in the later run) | at most 200 uV | sf_hot |
| conveyor_headroom | -153 mV | at least 50 mV | fs_hot |

Every other row held at every crossing. The charge gain at the best code stayed within -1.020 to -0.964, the
comparator decided within 1.33 ns, the common-mode loop kept at least 94 degrees, and start-up took at most
1.82 us (fs_cold).

## Cause

The static SAR error is the full-scale difference between the memory cells and the CDAC that already misses
the row at ss_cold and ss_hot (doc/notes/cdac-bit-weights.md). It grows to 2.1 LSB when the capacitors sit at
their low corner with slow transistors. The CDAC MSB switch reads 1.42 kOhm at ss_cold and 1.504 kOhm at
ss_cold_lowrc, so the low passive corner costs it about 6 %. Neither difference was analysed further. Loop noise
and headroom belong to the first-cut folded conveyor, which misses them at the locked corners too.

## Fix

The CDAC's MSB node switches were widened by 3.3 % (doc/notes/cdac-msb-switch-low-supply.md), and the record
was made again after that, after the loop-noise benches were given a converged operating point
(doc/notes/lfnoise-operating-point.md) and after the start-up bench moved to Gear integration. ron_cdac now
reads 1.451 kOhm at ss_cold_lowrc, and start-up takes at most 0.32 us (fs_cold). Loop noise rose to 240 to
352 uV over the crossings, because the cold crossings had taken their figure at the transient fallback point
(fs_cold had read 197 uV, a false pass). The static SAR case stays in signoff/pending (crossed_sar_static), and
the conveyor's rows stay under their existing pending rows.

## Run on the channel's node

The record was made again on the design of commit a4e5476, whose chargegain bench loads the charge amplifier
with the channel's own conversion node and whose conveyor followers run at twice the current
(doc/notes/chargeamp-real-node-transfer.md). The charge gain at the best code now lies within -1.021 to -0.977
at every crossing, the carry-over is at most 0.18 %, start-up takes at most 0.39 us and the common-mode loop
keeps at least 93 degrees. The static SAR case is unchanged (2.1 LSB at ss_cold_lowrc, 1.1 LSB at ss_cold_1v9
and sf_cold), loop noise reads 244 to 365 uV (sf_hot worst), and the conveyor's headroom misses by up to 208 mV
(fs_hot).

## Drawn core and larger residue capacitors

`make crossed-core` runs the drawn core's chargegain bench on its extraction at the same crossings
(benches/records/crossed_core.md). On the design of commit a684294 it missed core_gain at ss_cold_lowrc, ff_hot_1v7
and fs_hot and lost the order of its codes at ff_cold; the residue capacitors grew to 8.0 um and the schematic took
the drawn core's output wiring (doc/notes/core-crossed-trim-range.md). The drawn core then meets core_gain at all
nine crossings (-0.966 to -1.017), and its carry-over reads 1.09 % at ff_cold (crossed_core_carryover on
signoff/pending). ss_cold_lowrc is now also a corner of signoff/welcs_chargeamp.toml. `make crossed` on that design
gives the schematic's charge gain at -0.977 to -1.034, loop noise at 238 to 331 uV (sf_hot worst), the static SAR
case unchanged (2.1 LSB at ss_cold_lowrc) and the conveyor's headroom down to -208 mV (fs_hot).
