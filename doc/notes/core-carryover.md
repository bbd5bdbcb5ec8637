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
  and the residue plates on the driver's half only, with 0.3 fF more to that half's z.

Averaging every coupling between the two halves in the extracted netlist took the offsets to zero, but
left 8 % on the first layout. That part came from the a1 and a2 pairs returning different shares and from
the output's wiring. The output reset ends about 2 ns later than on the schematic and falls inside the next
read, so z_p carried its last residue into the node through 6.2 fF to node_p and 3.3 fF to node_n.

## Fix

The layout is now drawn so that both halves of each differential net see the same neighbours:

- Supply spines (vss and vdd) close the centre columns at both ends, so the mirror-gate spines have no
  driver line beside them.
- Each conversion node has a spine on each half, and every residue pair reads on its own half. The two
  spines of a node are tied above the last bank.
- vcm has a spine on each half between the node and output spines, which screens the outputs from the
  nodes.
- The CMFB capacitors have a bank of their own, so the five residue banks are drawn alike.
- A net that crosses the axis and has no mirror image has a track that reaches equally far on both halves.
- A jumper is searched outward from the middle of its N channel span, so a driver's tracks stay on the
  driver's side of the residue nets.

The circuit is unchanged, and LVS still matches. With zero residues the reads now return under 0.01 fC.

## Figures

The table gives the drawn core's chargegain figures from one run at each corner (extracted, parasitics "c").

| Corner | Best code | Gain at best code | Gain over codes 0 to 7 | Carry-over at best code |
|---|---|---|---|---|
| tt | 7 | -0.985 | -0.707 to -0.985 | 0.05 % |
| ss_cold | 7 | -0.880 | -0.588 to -0.880 | 0.70 % |

The carry-over is met at every corner. The gain is now what the residues alone give, without the offsets.
It is lower than the figures reported before, because of the output wiring that the note on the charge
gain lost to the output wiring describes (about 94 fF on each output). At ss_cold even code 7 does not
reach -0.96.
