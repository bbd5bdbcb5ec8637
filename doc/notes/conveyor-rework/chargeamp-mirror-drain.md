# Active-input mirror ratio lost to the input device's drain

## What failed

The first active-input mirror of the conveyor without folding held its input node (the drain of the 11-unit
lvt PMOS input device) at vdd - 0.3 V through a regulating amplifier. In an AC test of the PMOS mirror alone at
the typical corner, its current gain was 1.51 at 1 MHz against the 2.08 that 25 output units on 12 input units
give, and the charge gain at code 3 in chargegain was -0.68.

## Cause

A differential pair whose output is a diode load of at least 130 uS has a gain of only gm / (2 gm_d), about 0.6
here, so the regulation loop gain was low and the input node moved by about 13 kOhm times the signal current.
The 0.4 um mirror units run 0.3 V from their rail, where their output conductance is about a seventh of their
gm, so the input device's current followed its drain and the output devices, whose drains sit under their
cascodes, did not.

## Fix

The input device of each mirror now has its own cascode (M1C, M2C), biased like the output cascodes and scaled
11/25 of them, so the input and output units see the same drain voltage. The regulating amplifier holds the
cascode's drain (node a or b) at a third of the supply from its rail, which still leaves the input devices
more than 0.2 V across them at 1.7 V. The AC test then gave 2.05 at 1 MHz.
