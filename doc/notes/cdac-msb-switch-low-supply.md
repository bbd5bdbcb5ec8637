# CDAC MSB switch at the slow, cold, low-supply crossing

## What failed

At the ss_cold_lowrc crossing of benches/crossed.toml (ss, 0 C, 1.7 V, passives at their low corner) the MSB
node transmission gate of the CDAC read 1.504 kOhm, over the 1.5 kOhm of ron_cdac. Every sign-off corner met the
row, with 1.422 kOhm at ss_cold as the worst.

## Cause

The MSB's six switch units were the same 0.92/1.84 um lvt devices as bit 6. At 1.7 V and 0 C with slow devices
both halves of the gate conduct weakly at mid-scale, and the worst drop of the switch_ron sweep sits at 0.9 V.
The crossing differs from ss_cold only in the kit's resistor and capacitor corner, which costs the switch about
6 %. That dependence was not traced further.

## Fix

The MSB's switch unit is widened by 3.3 % to 0.95/1.9 um (six units, 5.7/11.4 um). Bit 6 keeps 0.92/1.84 um, and
no other device changes. A wider unit adds plate junction and overlap capacitance to the MSB, which makes the
whole CDAC heavier against the memory cells. A 5.4 % widening (0.97/1.94 um, 1.418 kOhm) was tried first. It
left every sign-off figure as it was, but at ss_cold_lowrc it moved the -63.7 LSB input of the static SAR bench
from code 64 to 65 (0.2 to 1.2 LSB). Widening bits 7 to 4 together by the same 5.4 % moved that code in the same
way, so the cause is the CDAC's total charge and not the MSB's share. The 3.3 % size leaves every code as it
was at that crossing.

## Figures

The on-resistance of the MSB switch (switch_ron, schematic) is given below.

| Corner | Before, kOhm | After, kOhm |
|---|---|---|
| tt | 0.737 | 0.713 |
| ss_cold | 1.422 | 1.383 |
| ss_hot | 1.166 | 1.130 |
| ff_hot | 0.516 | 0.500 |
| ss_cold_lowrc (crossing) | 1.504 | 1.451 |

ron_memcell and ron_reset do not move. The per-bit charge of cdac_charge grows only at the MSB, from 162.50 to
162.74 fC at tt and from 209.91 to 210.26 fC at ss_cold. The whole CDAC is 0.07 % heavier. Bit 7's error against
the mean unit of bits 7 to 4 goes from -0.05 to 0.00 LSB at tt and from -0.06 to -0.01 LSB at ss_cold.

The remaining figures of the SAR front end are listed below.

| Figure | Corner | Before | After |
|---|---|---|---|
| sar_static_code | tt | 0.2 LSB | 0.2 LSB |
| tmode_bit | tt | 0 | 0 |
| tmode_code | tt | 1.2 LSB | 1.2 LSB |
| sar_static_code | ss_cold | 1.1 LSB | 1.1 LSB |
| sar_static_code | ss_cold_lowrc | 2.1 LSB | 2.1 LSB |
| precharge_gap_ns | ss_cold | 0.7604 ns | 0.7586 ns |
| precharge_gap_ns | ff_cold (crossing) | 0.4165 ns | 0.4152 ns |
| msb_nopen_ns, msb_popen_ns | ss_cold | 0.359, 0.450 ns | 0.360, 0.452 ns |

The static codes are 1, 64, 127, 128, 192 and 254 at tt, 2, 64, 127, 128, 192 and 254 at ss_cold, and 3, 64,
127, 128, 191 and 252 at ss_cold_lowrc, both before and after. The trim-mode conversions give 129 and 126 at
each corner. The ff_cold gap before the change is taken from the crossed-corner record. The static SAR rows at ss_cold and ss_cold_lowrc still miss on the full-scale match of the memory
cells and the CDAC, as described in the note on the CDAC bit weights.
