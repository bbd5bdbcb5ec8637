# Charge gain lost to the drawn core's output wiring

## What fails

The extracted core's charge gain at the best trim code falls short of the schematic's. With the CMFB
coupling mended (see the note on the outputs' common mode), tt gave -0.68 to -0.95 over codes 0 to 7,
against -0.857 to -1.252 on the schematic, so even code 7 misses the -0.96 bound.

Once the halves were drawn alike (see the note on carry-over on the drawn core), each output still carried
about 92 fF of wiring. The gain at code 7, the top of the trim range, was then -0.886 at ss_cold and -0.883
at ss_hot, against -1.104 and -1.159 on the schematic, so core_gain missed at both slow corners.

## Cause

The conveyor's outputs (z_p, z_n) carry every drain of the output cascodes and trim legs, the residue
write switches, the output resets and the CMFB capacitors. The charge that stays on their wiring is
discarded by the output reset, so it is lost to the residue capacitors. Two runs of the first extracted
core at tt separated the causes: without the capacitance of z_p, z_n and the residue plates the gain was
as on the schematic, while without the capacitance of the switch-driver lines it moved by only 3 %.

The first drawn core had about 300 fF on each output. Metal4 buses over the cascode rows and outermost
output spines took that to about 92 fF. An extraction with the output net cut into labelled pieces then
gave the split of those 92 fF on z_p:

| Piece | Wiring (fF) |
|---|---|
| Two cascode buses with their 32 drains each | 35 |
| Output spine, 266 um on metal4 | 31 |
| Ten residue write-switch tracks | 23 |
| Output-reset and CMFB tracks | 6 |

The write-switch tracks were a few micrometres long but held 2.3 fF each, because each strap climbed
through the channel past the switch's own gate lines (0.7 fF to the write gate line alone). The spine
carries about 0.1 fF/um, most of it fringe to the substrate, so only a shorter spine lowers it. Five
residue banks of two rows and two channels each set most of its length.

## Fix

No output track is left in any channel. The layout changes, with the wiring on z_p after each step, are
listed in the table below (extracted, parasitics "c").

| Step | z_p wiring (fF) |
|---|---|
| Halves drawn alike (starting point) | 91.5 |
| Write switches and output resets join the spine on metal4 stubs at their rows | 75.8 |
| Output spines at the least metal4 width, two more empty columns from vcm | 72.4 |
| Every bus at one height inside the 0.5 um drains (clears a metal4 spacing error) | 71.2 |
| Both write switches of a pair in the N row, next to the spine | 67.1 |
| Dump legs at the outer end of the cascode rows, beyond the last output drain | 62.7 |
| CMFB capacitors join the spine on metal4 under their row | 61.6 |
| Residue banks as one row under one channel | 56.6 |
| Bank gaps of 1 um (4.5 um kept below the deep n-wells) | 55.8 |
| CMFB capacitors at the head of the P mirror row, no CMFB bank | 54.8 |
| A bank without a P row ends at its channel | 54.5 |

The stubs reuse the cascode bus, so a drain stacks up to metal4 and runs straight to the spine, which is
the outermost in the field and so crosses nothing. The CMFB capacitors' stubs pass under the row, because
the bottom plate's metal4 strip fills the capacitor's height. With the driver chains' PMOS in the same
row as their NMOS, the residue banks repeat every 23.7 um instead of 46 um. The dump legs now stand together at
the outer end of each cascode row. Only one of each pair conducts, so their place does not set the
trim ratio. The circuit is unchanged, LVS matches, Magic and KLayout report no DRC error, and the
planted trim-leg fault is still caught.

## Figures

The sign-off run of the drawn core gave the figures in the table below (extracted, parasitics "c"),
with the schematic's gain at code 7 for comparison.

| Corner | Best code | Gain at best code | Gain at the other codes run | Carry-over at best code | Schematic gain at code 7 |
|---|---|---|---|---|---|
| tt | 5 | -0.987 | -0.941 (4), -1.034 (6) | 0.19 % | -1.337 |
| ss_cold | 7 | -0.963 | -0.784 (4), -0.905 (6) | 0.65 % | -1.104 |
| ss_hot | 7 | -0.971 | -0.836 (4), -0.926 (6) | 0.35 % | -1.159 |
| ff_hot | 5 | -1.012 | -0.968 (4), -1.058 (6) | 0.07 % | -1.367 |

core_gain and core_carryover are met at every corner. The reads of two zero residues (rd2) return under
0.004 fC at every corner. A run at tt, code 3, with the residue step set to zero returned 0.0011, 0.0024
and -0.0004 fC from the three reads. z_p carries 54.5 fF of wiring and z_n 54.8 fF. The core is 252.9 um
by 349.4 um (88,346 um2).

The margin at ss_cold is 0.003, still at code 7, where the drawn core's gain is 13 % below the
schematic's (16 % at ss_hot). About 31 fF of the remaining wiring lies in the two cascode rows, whose
2.1 um unit pitch sets the bus length, and about 13 fF in the spine. A wider margin would need a tighter
unit pitch in those rows, with facing drains on one via stack.
