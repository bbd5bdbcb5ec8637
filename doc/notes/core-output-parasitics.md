# Charge gain lost to the drawn core's output wiring

## What fails

The extracted core's charge gain at the best trim code falls short of the schematic's. With the CMFB
coupling mended (see the note on the outputs' common mode), tt gave -0.68 to -0.95 over codes 0 to 7,
against -0.857 to -1.252 on the schematic, so even code 7 misses the -0.96 bound.

## Cause

The conveyor's outputs (z_p, z_n) carry every drain of the output cascodes and trim legs, the residue
write switches, the output resets and the CMFB capacitors. In the first drawn core each output had about
300 fF of wiring, against the 18 fF of wire-load estimates on the schematic. The charge that stays on
that wiring is discarded by the output reset, so it is lost to the residue capacitors. Two runs of the
extracted core at tt separated the causes: without the capacitance of z_p, z_n and the residue plates the
gain was -0.864, -0.896 and -0.952 at codes 0 to 2, as on the schematic, while without the capacitance of
the switch-driver lines it moved by only 3 %. A lumped 290 fF added to each output of the schematic gave
-0.46 at code 0, so each output loses about 1 % of gain for every 3.4 fF.

## Fix

The outputs no longer run in the channels. Each cascode row's drains climb to a metal4 bus over the row,
which meets the output's spine, and the spines of z_p and z_n stand outermost in the spine field with
three empty columns to the node spines. Mirror and cascode rows of one polarity share a bank, the output
resets sit beside the cascodes, the residue nets take levels apart from the rest, and neighbouring
cascode units face drain to drain. Each output now has about 90 fF. The remaining wiring is mostly the
two spines, which must climb through the five residue memory banks, and the buses over the 100 um
cascode rows. A further cut needs the residue switches and capacitors gathered into fewer banks beside
the cascodes.

The first-cut conveyor leaves little room for any of this: its gain at the best code on the schematic is
-0.967 at ss_cold, so 2 fF more on each output takes that corner out of the -1.04 to -0.96 range.

The final layout meets -1.04 to -0.96 at its best code at every corner (see the note on the charge-gain
bench under extraction), but part of that gain comes from its slow switch edges. With the wiring
capacitance of the residue pairs' gate lines (40 to 80 fF each) left out of the extracted netlist, the
gain at tt falls from -0.883 to -0.715 at code 0 and the charge returned from two zero residues falls
from 0.43 to -0.09 fC. The write switches then close and open about 2 ns later than on the schematic,
and the outputs' 90 fF is what the gain loses without that shift. Any change to those lines or their
drivers moves the gain by several per cent.
