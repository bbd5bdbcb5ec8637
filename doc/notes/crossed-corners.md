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
| loop_noise | 318 uV | at most 200 uV | sf_hot |
| conveyor_headroom | -153 mV | at least 50 mV | fs_hot |

Every other row held at every crossing. The charge gain at the best code stayed within -1.020 to -0.964, the
comparator decided within 1.33 ns, the common-mode loop kept at least 94 degrees, and start-up took at most
1.82 us (fs_cold).

## Cause

The static SAR error at ss_cold_lowrc is the same full-scale difference between the memory cells and the CDAC
that misses the row at ss_cold and ss_hot (doc/notes/cdac-bit-weights.md), made larger because the MIM's
perimeter term at its low corner changes the ratio of the 1 um CDAC units to the memory cells' 72-unit banks
differently from the area term. The CDAC MSB switch at ss_cold_lowrc sits 0.3 % over its limit, because the
low resistor corner does not help the transistors and the slow, cold NMOS and PMOS both lose drive at 1.7 V.
Loop noise and headroom belong to the first-cut folded conveyor, which misses them at the locked corners too.

## Fix

None yet. The two SAR front-end cases are listed in signoff/pending (crossed_sar_static, crossed_ron_cdac), and
the conveyor's rows stay under their existing pending rows.
