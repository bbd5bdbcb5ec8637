# Comparator offset of the first cut

## What failed

The first-cut comparator (input pair 4/0.15, latch 2/0.15) had an offset sigma of 10.9 mV at the node, which
gave code offsets of -6.7 to +9.5 LSB in the channel's mismatch samples.

## Cause

Input and latch devices of minimum area.

## Fix

The input pair is four units of 10/0.5 a side and the latch devices 5/0.4. The comparator bench finds the trip
point of sixteen instances by bisection in each mismatch sample and prints their standard deviation. The table
gives the two fixed-seed samples at every corner, from `signoff sim signoff/welcs.toml comparator` with two
samples per corner, on the schematic.

| Corner | Sample 1, mV | Sample 2, mV |
|---|---|---|
| tt | 1.04 | 1.21 |
| ss_cold | 1.03 | 1.20 |
| ss_hot | 1.06 | 1.23 |
| ff_hot | 1.06 | 1.22 |

The sigma moves by at most 0.03 mV over the corners, so the sign-off row comparator_offset runs its samples at
tt alone. The decision time at 1 mV and ss_cold is 1.32 ns.
