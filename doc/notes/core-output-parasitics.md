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

The first-cut conveyor leaves little room for any of this. On the schematic its gain at code 7, the top
of the trim range, is -1.104 at ss_cold, so the layout may cost that corner at most 13 % of the gain.

An earlier layout met -1.04 to -0.96 at its best code at every corner, but only because its reads
returned different offsets from one conversion to the next, which the gain formula counts as gain (see the
note on carry-over on the drawn core). With the halves drawn alike, the gain at code 7 is -0.992 at tt,
-0.886 at ss_cold, -0.883 at ss_hot and -0.977 at ff_hot, against -1.337, -1.104, -1.159 and -1.367 on
the schematic. The outputs' wiring (about 92 fF each) costs 20 to 29 % of the gain,
and code 7 is the top of the trim range, so ss_cold and ss_hot miss. Meeting them needs about 25 fF less on
each output. Drawing every bank gap 20 um taller added 15 fF to each output, so the output spines, which
climb 266 um through the cascode, CMFB and residue banks, hold about 29 fF at 0.11 fF/um. The rest lies in
the cascode rows and their buses. Residue banks half as tall (their channels hold a track for every driver
net) would save about 14 fF, so shorter cascode rows, or the residue switches gathered beside the
cascodes, are needed as well.
