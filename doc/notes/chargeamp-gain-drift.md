# Charge gain drifts with temperature at the slow corner

## What failed

The chargegain bench was run at 0, 27 and 85 C at tt (1.8 V) and at ss (1.7 V, resistors and capacitors at
their high corner), schematic, by `make gain-drift` (record benches/records/gain_drift.txt). At tt the gain at
code 3 moves from -0.996 to -1.007 and -1.009, 1.3 % in all. At ss the gain at code 6 moves from -0.967 at 0 C
to -1.018 at 27 C and -1.040 at 85 C, 7.3 %, against the plan's aim of 2 % for a part trimmed once. The best
code itself moves from 6 to 5 at 85 C.

## Cause

The first-cut folded conveyor sets its gain partly through the output leak of design review R11, and its
settling loss over the write is what moves with temperature (R9). At ss_cold the folding sources also run
short of headroom, so the gain drops further at 0 C.

## Fix

None in the first-cut conveyor. The conveyor without folding (doc/notes/conveyor-rework/) sets the gain by
mirror ratios and sizes the write for T/tau of at least 4 at ss_hot, which is the fix that R9 names. The drift
stays open in signoff/pending until that conveyor is in the channel.

## Supply

`make trim-drift` (record benches/records/trim_drift.txt) picks the code at 27 C and 1.8 V at each process
corner and reruns chargegain at 0 and 85 C and 1.7 and 1.9 V. The gain at the picked code falls by 11.7 % at
tt and 17.5 % at ss at 1.7 V and 0 C, and by 5.9 % at ff, against the 1 % that design review C4 allows. At
1.7 V the folding sources and cascodes of the first-cut conveyor lose the headroom that conveyor_headroom
already shows missing, so the transfer stops short of its full charge. A code picked once does not hold over
the supply range with this conveyor.
