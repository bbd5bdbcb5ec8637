# Conveyor input switch opened after the node reset closed

## What failed

At the P11 rise the node reset closed while the residue write switches and the conveyor's input switch (cin)
were still on, and cin stayed on until the P11 fall, where it opened two gate delays after the node reset.
The node was therefore tied to vcm through the reset while the conveyor still held it, for the high half of
P11.

## Cause

The logic built cin as the AND of a register set at the P9 rise and a register cleared at the P11 fall, so
cin ended with the node reset and not with the writes.

## Fix

cin is now one register of the rising-edge group, set at the P9 rise and cleared at the P11 rise, on the same
edge that opens the writes and closes the node reset. The order between the three then comes from the drivers
in the blocks, which must turn the writes and cin off faster than the node reset turns on. The channel bench
times the three at their gates after every P11 rise and prints the two gaps (write_cin_gap_ns and
cin_reset_gap_ns), each held at zero or more by a project row.
