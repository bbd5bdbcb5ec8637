# Conveyor input switch opened after the node reset closed (open at ff_hot)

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

## Still open at ff_hot

The table below gives the least gaps over 19 conversions of the channel bench at each corner. A switch counts
as open once both of its gates have crossed half the supply and as closing once either has, which is
conservative on both sides.

| Corner | Writes to cin, ns | cin to node reset, ns |
|---|---|---|
| tt | 0.136 | 0.015 |
| ss_cold | 0.138 | 0.168 |
| ss_hot | 0.157 | 0.147 |
| ff_hot | 0.146 | -0.083 |

At ff_hot the node reset's PMOS gate falls through half the supply 0.89 ns after the P11 rise and its NMOS
gate rises through it at 0.92 ns, while cin's NMOS gate crosses at 0.975 ns. The node is tied to vcm through
the reset for several tens of picoseconds while the conveyor still holds it. The writes are open 0.15 ns
earlier at every corner, so the stored residues are not touched. The node reset's driver in the CDAC has
two inverters against four stages in the conveyor's cin driver, and it must be slowed, or cin's driver made
faster, in the redrawn leaves. The row node_order_reset stays unmet at ff_hot until then.
