# Drawn core opens and strap clashes

## What fails

The first extraction of the drawn charge amplifier core found 361 nets where the schematic has 194. No spine
reached its tracks, so every bank's copy of a shared net (vdd, vss, vcm, the biases) stood apart, and the
PMOS wells of each bank floated. Before that, the first draft of the script reported 355 places where an
NMOS row's strap and a PMOS row's strap of the same bank crossed at one x in the shared channel.

## Cause

Each metal3 to metal4 via was painted as a 0.30 um contact area. Magic's GDS output cuts via3 as 0.20 um
squares with a 0.06 um border, so an area under 0.32 um gets no cut at all, and the GDS has no via. The
metal2 to metal3 contact (0.20 um cut, 0.04 um border) just fitted at 0.28 um and did connect.

The strap clashes came from one channel per bank. A net that both rows reach had one track, so NMOS straps
climbed past the tracks that PMOS straps came down to.

## Fix

Contact areas are now 0.34 um for via3 and 0.30 um for via2, and LVS matches. Each bank has a channel for
its NMOS row below one for its PMOS row. A net that both rows reach has a track in each, joined at its
spine, or else by a metal2 jumper placed clear of every strap in the bank.
