# CDAC weights at the MIM capacitor corners (open)

## What fails

The static SAR bench meets its 1 LSB row at the typical corner and misses it at the slow and fast corners.
At ss_cold (MIM high) the codes for -7.6, +0.4 and +63.2 LSB are 119, 129 and 189, and at ff_hot (MIM low)
-100.3 and -7.6 LSB give 26 and 121.

## Cause

The kit models cap_mim_m3_1 as ca x (W + dw) x (L + dw), with ca and dw moving together between the low,
nominal and high corners (dw from 0.055 um to 0.245 um). The CDAC bits are single square instances of 1.0 um
to 9.21 um on a side, so the small bits carry far more edge than the MSB and the memory cells (9.76 um). At
the high corner the unit capacitor grows 25 % and the MSB 13 %, and at the low corner they shrink 28 % and
13 %. The binary ratios therefore change with the corner.

A behavioural SAR with only these capacitor ratios, and otherwise ideal, returns the same codes as the
transistor bench at both corners. Its worst code error over the whole input range is 1.05 LSB at the nominal
corner, 1.47 LSB at the high corner and 2.65 LSB at the low corner, so the switches, comparator and timing
are not the cause.

## Possible fixes

Square instances already have the least edge for their area, so a change of shape cannot remove the effect.
Bits drawn as arrays of one common unit capacitor, with the memory-cell capacitor drawn from the same unit,
would keep the ratios at every corner. That changes the CDAC sizing rule of the block interface (one instance
a bit, sized to its weight), so it is left open here.

## Status

The CDAC bits and the memory-cell capacitors are now arrays of one 1 um unit, so the MIM corner no longer moves
their ratios. The static bench's remaining errors of 1.2 LSB (tt, ss_cold, ss_hot) and 1.8 LSB (ff_hot) come from
the switch parasitics of the lower bits, described in the note on the CDAC lower bits.
