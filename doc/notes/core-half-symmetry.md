# Unequal halves on the drawn core

## What fails

After the outputs moved to metal4 buses, the extracted core at tt returned -0.87 fC from two zero
residues (rd2 in the chargegain bench, about 0 on the schematic), its charge gain fell to -0.65 to -0.89
over the codes, below what the earlier and heavier wiring had given, and gains at codes 3 and 4 came out
in the wrong order.

## Cause

Track levels were handed out by a first-fit packing in order of each net's left end. Nets of the left
half therefore took the low levels and their mirror images on the right half took whatever was left, so
a residue plate sat next to its row on one side and a level further up on the other, and the two halves
of each differential net saw different neighbours and different coupling from the switch drivers.

## Fix

A net and its mirror image on the other half now share one level whenever their spans do not overlap.
z_p and z_n then carry 89.8 and 90.7 fF, and the gain at tt came back to -0.883 to -1.199 over codes 0
to 7, close to the schematic's -0.857 to -1.252. The returned charge with zero residues is still about
0.4 fC, and the carry-over then read 12 to 23 % over the corners against 0.004 % on the schematic. The
remaining differences between the halves, and what took the carry-over under 1 %, are in the note on
carry-over on the drawn core.
