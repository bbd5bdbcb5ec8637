# Trim legs drawn as one instance with mult (open)

## What fails

The conveyor's trim and dump legs of 2 and 4 units are each one instance with mult = 2 or 4. Copies made with m
or mult share one mismatch draw in the kit's models, so the mismatch run treats a 4-unit leg as one device
scaled by four, and its spread of the trim steps is not the spread that separate units would give. The
architecture asks for binary trim devices as separate instances.

## Cause

The generator gives every ratioed device of the conveyor as a multiple of one unit instance, which keeps the
ratios within one model bin (see the note on current ratios broken by model bins). The trim legs took the
same form.

## Fix

None yet. Each leg is to be written as 1, 2 or 4 separate unit instances in xschem/generate/welcs_conveyor.py,
after which chargegain's mismatch run (gain_mismatch) must be repeated.
