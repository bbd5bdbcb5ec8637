# Trim legs drawn with mult

## What failed

The first cut drew the conveyor's trim and dump legs of 2 and 4 units as single instances with mult, and
switched them by steering the leg's current into a dump path under the output cascode. The dump node held the
cascode's source at low impedance, so the cascode's own conductance became the output's (design review R11).

## Cause

The legs were written in the same form as the other ratioed devices, one unit instance with mult, and the dump
path was the simplest way to keep the mirror's input current fixed while a leg was off.

## Fix

The conveyor without folding switches each leg on the mirror side. A leg of 1, 2 or 4 units (the kit's mult,
so that its mismatch scales as one device of that area) has its gate connected to the mirror gate through a
pass device, or held at its rail while it is off. Its drain stays on the cascode's source, so the output
conductance does not change with the code. The fixed part is 25 units on 11 input units, and one unit is
3.5 % of the gain at mid code.
