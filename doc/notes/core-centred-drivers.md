# Residue drivers under the spine field

## What fails

With the residue pairs' driver chains moved from the outer ends of their banks to a group centred on the
axis, under the spine field, the gate lines fell from about 76 to 48 fF, but the charge gain at tt fell
to -0.72 to -0.83 over codes 0 to 3, the carry-over rose to 52 to 60 %, and two zero residues returned
-0.93 fC.

## Cause

The driver group's straps and tracks then ran under and between the spines of the outputs and the
conversion node, and beside the residue nets' tracks near the axis, so each driver edge coupled into the
nets that hold the residue charge.

## Fix

The change was taken back; the drivers stay at the outer ends of their banks. Shorter gate lines need
the drivers beside the switches without passing the residue nets, which this bank plan does not give.
