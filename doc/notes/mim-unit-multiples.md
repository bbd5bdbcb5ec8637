# MIM unit multiples lose their mismatch scaling

## What failed

A cap_mim_m3_1 multiple written as one instance with MF = 72 (the xschem symbol writes MF = 72 and m = 72)
has the capacitance of 72 units but the relative mismatch of one. In a fixed-seed mismatch run of 60 instances
each, a 1 um unit gave a relative sigma of 0.38 %, the MF = 72 multiple 0.43 % and the same multiple written with
mult = 72 gave 0.036 %, close to 0.38 % / sqrt(72). A CDAC or memory-cell capacitor built that way would carry
about eight times its real mismatch into the mismatch runs.

## Cause

The kit's model scales its random term by 1/sqrt(wc lc mult). The xschem symbol of cap_mim_m3_1 passes W, L, MF
and m, and the model has no MF parameter, so mult stays at 1.

## Fix

Every multiple on the charge path of the SAR front end is an instance array of the 1 um unit (C1[71:0] in the
memory cell, C7[63:0] down to C0 in the CDAC), so each unit draws its own mismatch. The model is a plain
capacitor with no internal node, so the 2,000 or so units of a channel add little to a run. The residue
capacitors need the same treatment.

## Unit size

The 1 um square unit is legal: capm.1 sets a 1.0 um minimum width in the KLayout deck and in Magic's technology
file. Magic's device generator for sky130_fd_pr__cap_mim_m3_1 defaults to a 2 um minimum (wmin and lmin), so the
layout must draw the unit with that limit lifted.

## Memory cell against the first cut

The redrawn memory cell was compared with the first cut's generated netlist by netgen with the kit's setup. The
transistors and nets match uniquely. The only property errors are the two hold capacitors, one 9.76 um square
against 72 units of 1 um a side, which is the intended change.
