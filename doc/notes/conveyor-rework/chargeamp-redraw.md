# Leaf schematics of the charge amplifier redrawn

The conveyor (with its half, welcs_conveyor_half), the bias generator and the residue capacitors were
redrawn by hand for the conveyor without folding. The CMFB did not change on purpose, and the residue memory
changed only in its capacitors, so both were compared with netgen against the first cut's generated netlists.

The table lists the results.

| Cell | Compared with | Result |
|---|---|---|
| welcs_cmfb | first-cut netlist | circuits match uniquely |
| welcs_resmem | first-cut netlist | the switches and drivers match; the ten grounded 6.88 um capacitors became five floating 20-unit capacitors, as intended |

The residue memory's switches and drivers are still drawn with a label on every terminal, as they were
generated; only the capacitor section was redrawn.
