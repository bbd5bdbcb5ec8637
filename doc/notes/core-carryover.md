# Carry-over on the drawn core

## What fails

On the extracted core the chargegain bench read a carry-over of 23.0 % at tt (best code 3) and 11.6 to
19.8 % at the other corners, against at most 1 % and against 0.005 % on the schematic. The charge gain met
-1.04 to -0.96 at every corner.

## Cause

The figure is worked out as (rd4 + 2 rd3 - rd2) / (rd3 - rd2). It is zero only when the a1 and a2 pairs
return the same share of their residues and every read returns nothing from a zero residue. A read offset
o that is the same in every conversion still leaves 2 o in the numerator, and offsets that differ from
read to read leave o4 + 2 o3 - o2. The figure therefore counts offsets as carry-over, and the gain
(rd3 - rd2) / (qr2 - qr1) counts o3 - o2 as gain.

A second run of the bench deck at tt, code 3, with the residue step set to zero, separated the two parts on
the first layout. The reads returned o2, o3 and o4 of 0.432, -0.383 and 0.455 fC, so the offsets made up
15.3 points of the 23.0 %, and the residues' own part, 7.7 points. The same offsets, through o3 - o2 =
-0.815 fC, raised the gain at code 3 from -0.833 to the -1.001 that was reported.

The waveforms against the schematic run showed where the offsets came from:

- When the output reset opened, z_p - z_n stepped to -123 mV with no input (0.03 mV on the schematic).
  The spine of gnm_p, the NMOS mirror gate of one conveyor side, stood next to the spine of zrst_g, with
  3.5 fF between them and none on the other side.
- Every pair then stored -9 to -15 mV with a zero residue, about -15 mV in one conversion and -10 mV in the
  next, so the offsets alternated from read to read instead of cancelling between the a1 read and the
  crossed a2 read.
- The a1 pairs read their node from the far half, so their node tracks crossed the spine field at levels
  of their own. node_p had 2.7 fF to each a1 write gate line against 0.35 fF on node_n.
- The a1_0 bank also held the CMFB capacitors, which gave its tracks other levels than the other four banks.
- Jumpers between the N and P channel tracks of the driver nets stood near the middle of a span that
  reached across the axis. The N channel tracks of the rdgb and wrgb lines therefore ran next to z, node
  and the residue plates on the driver's half only, with 0.3 fF more to that half's output.

Averaging every coupling between the two halves in the extracted netlist took the offsets to zero, but
left 8 % on the first layout. That part came from the a1 and a2 pairs returning different shares and from
the outputs' wiring. The output reset settles about 2 ns later than on the schematic and reaches into the
next read, so the outputs carried their last residue into the nodes, through 8.2 fF between z_p and
node_n against 1.1 fF to node_p on the first layout. On a later extraction, leaving out only the couplings
between outputs and nodes took the carry-over at ss_cold, code 7, from 1.73 to 0.97 %.

## Fix

The layout is now drawn so that both halves of each differential net see the same neighbours:

- Supply spines (vss and vdd) close the centre columns at both ends, so the mirror-gate spines have no
  driver line beside them.
- Each conversion node has a spine on each half, and every residue pair reads on its own half. The two
  spines of a node are tied above the last bank.
- vcm has a spine on each half beside the node spines, which screens the outputs from the nodes.
- The CMFB capacitors have a bank of their own, so the five residue banks are drawn alike.
- A net that crosses the axis and has no mirror image has a track that reaches equally far on both halves.
- A jumper is searched outward from the middle of its N channel span, so a driver's tracks stay on the
  driver's side of the residue nets.

The circuit is unchanged, LVS still matches and the planted trim-leg fault is still caught. With zero
residues the reads now return under 0.01 fC. The core is 242 um by 476 um (115,210 um2), against
104,642 um2 before.

## Figures

The table gives the drawn core's chargegain figures from the sign-off run (extracted, parasitics "c"),
with the schematic's gain at code 7 for comparison.

| Corner | Best code | Gain at best code | Gain over codes 0 to 7 | Carry-over at best code | Schematic gain at code 7 |
|---|---|---|---|---|---|
| tt | 7 | -0.992 | -0.710 to -0.992 | 0.04 % | -1.337 |
| ss_cold | 7 | -0.886 | -0.591 to -0.886 | 0.81 % | -1.104 |
| ss_hot | 7 | -0.883 | -0.640 to -0.883 | 0.59 % | -1.159 |
| ff_hot | 7 | -0.977 | -0.717 to -0.977 | 0.08 % | -1.367 |

The carry-over is met at every corner. The schematic itself reads 0.62 % at ss_cold (code 6) and 0.82 % at
ff_hot (code 1), so most of what remains is the conveyor's own settling. The gain is now what the residues alone give, and it
misses -0.96 at ss_cold and ss_hot even at code 7, the top of the trim range. The outputs' wiring (about
92 fF each) costs 20 to 29 % of the gain, as the note on the charge gain lost to the output wiring
describes. The later layout in that note cuts the wiring to about 55 fF and meets the gain at every
corner, with the carry-over at most 0.65 % and the zero-residue reads still under 0.01 fC.
