# Folding current starved at the fast, hot corner

## What failed

At ff_hot (1.9 V, 85 C) the best charge gain was -0.84 at code 7, and the supply current fell by a fifth.

## Cause

The current in the folding cascodes, and with it the mirror input, is the folding-source current less the
follower current. The upper folding node followed vdd while X stays at vcm, so the followers' Vds ran from
0.25 V at ss_cold to 0.61 V at ff_hot, and the follower current from 22 uA to 34 uA against 35 uA of
folding current. At ff_hot the mirrors were left with under 3 uA.

## Fix

The upper folding node is now set a fixed step above vcm (an lvt diode from vcm in the bias generator,
which therefore takes vcm as a port), the replica's current references are cascoded like the folding
sources, and the followers were cut to five units against seven folding units. The mirror input then
stays between 8 uA and 13 uA over the four corners.
