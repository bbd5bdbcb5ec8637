# Charge gain drifts with temperature at the slow corner

## What failed

The chargegain bench was run at 0, 27 and 85 C at tt (1.8 V) and at ss (1.7 V, resistors and capacitors at
their high corner), schematic, by `make gain-drift` (record benches/records/gain_drift.txt, on the design of
commit a4e5476). At tt the gain at code 4 moves from -0.976 at 0 C to -0.991 at 27 C and -0.989 at 85 C, 1.5 %
in all. At ss the gain at code 6 moves from -0.953 at 0 C to -0.991 at 27 C and -1.022 at 85 C, 7.0 %, against
the plan's aim of 2 % for a part trimmed once. The best code itself moves from 7 at 0 C to 6.

With the residue capacitors of 8.0 um and the drawn wiring in the schematic (design of commit 5e0bed4, the
same target) the gain at code 4 at tt reads -1.011, -1.020 and -1.008 at 0, 27 and 85 C (1.2 %), and at code 6
at ss -0.968, -1.000 and -1.025 (5.7 %).

## Cause

The first-cut folded conveyor sets its gain partly through the output leak of design review R11, and its
settling loss over the write is what moves with temperature (R9).

## Fix

None in the first-cut conveyor. The conveyor without folding (doc/notes/conveyor-rework/) sets the gain by
mirror ratios and sizes the write for T/tau of at least 4 at ss_hot, which is the fix that R9 names. The drift
stays open in signoff/pending until that conveyor is in the channel.

## Supply

`make trim-drift` (record benches/records/trim_drift.txt) picks the code at 27 C and 1.8 V at each process
corner and reruns chargegain at 0 and 85 C and 1.7 and 1.9 V. The gain at the picked code falls by 9.4 % at
tt and 14.2 % at ss at 1.7 V and 0 C, and by 5.2 % at ff, against the 1 % that design review C4 allows. The
first-cut conveyor's gain follows its supply headroom, and a code picked once does not hold over the supply
range with this conveyor. On the design of commit 5e0bed4 the same target picks code 4 at every process corner
and gives -8.3 % at tt, -13.6 % at ss and -4.4 % at ff, each at 1.7 V and 0 C.
