# CDAC lower bits heavier than their units

## What fails

With every bit built from the 1 um unit, the static SAR bench still misses its 1 LSB row by a small margin. At tt
the inputs -0.6 and +0.4 LSB convert to codes 126 and 129 (errors of 0.9 and 1.1 LSB), so codes 127 and 128 are
partly missing, and -126.6 and -63.7 LSB give errors of 1.1 and 1.2 LSB.

## Cause

A bench that holds both nodes at vcm and integrates the charge of each bit as it connects gives, in units of
one unit across the full reference (tt):

| Bit | Units | Charge, units | Excess over units |
|---|---|---|---|
| 7 | 64 | 68.69 | 7.3 % |
| 6 | 32 | 34.35 | 7.3 % |
| 5 | 16 | 17.13 | 7.1 % |
| 4 | 8 | 8.61 | 7.6 % |
| 3 | 4 | 4.43 | 10.7 % |
| 2 | 2 | 2.38 | 19 % |
| 1 | 1 | 1.37 | 37 % |
| 0 | 0.5 | 0.72 | 44 % |

The excess is the charge that the plate parasitics (switch junctions and overlaps, precharge switch) carry from
the references onto the node. The upper bits scale their switches with their units and share one fraction. Bits
2 to 0 are at the kit's smallest lvt transmission gates and still carry about 2 fF a plate beside a 2.6 fF unit,
so the group below bit 4 weighs about 9.6 units where 8.6 would keep the binary ratio. Every transition of bits
4 to 7 is therefore light by about one unit (2 LSB). A behavioural SAR with these weights reproduces the bench's
codes exactly at a gain of 1.070 units per LSB, and its least worst case over the whole range, at the best gain,
is 1.2 LSB.

## Tried

- The MSB switches cut from 12 to 8 units (and bits 6 and 5 in proportion) moved the MSB's share down by only 1 %
  and broke the on-resistance row (1.81 kOhm at ss_cold against 1.5 kOhm), so 12 units stay.
- Shrinking the switches of bits 4 to 0 toward the minimum left the lower group 1.0 unit heavy.
- NMOS-only switches for bits 2 to 0, which the near-vcm node would allow, cut the group's excess from 1.0 to 0.77
  units (worst case 1.05 LSB in the behavioural SAR), but leave switches near vcm without their PMOS half, against
  the rule for switches near vcm, so they were not kept.
- A heavier MSB balances mid-scale but moves the whole upper half, and the worst case rises.

## Possible fixes

The unit counts of the bits and of the memory cells are fixed by the plan, so the lower group can only be made
lighter by smaller plate parasitics, for example switches of bits 2 to 0 with a bootstrapped NMOS in place of the
transmission gate, or a bridge capacitor in front of the lower bits sized to take the excess out.

## Status

Bits 3 to 0 now carry plate dummies that take most of the excess back. The attempts, their per-bit figures at every
corner and the remaining misses are in the note on CDAC bit weights against the plate parasitics.
