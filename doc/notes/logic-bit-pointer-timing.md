# Bit pointer on the critical path at the slow corner

## What was seen

With the co-simulation delays of the ss_100C_1v60 Liberty, the channel at ss_cold keeps 0.42 ns between the
node settling to a quarter LSB and the next comparator edge (bit_settling), and 0.72 ns at ss_hot, against
2.40 ns at tt and 2.48 ns at ff_hot. The least margin is in P1. The MSB step starts 2.75 ns after the P1 rise at ss_cold and 1.57 ns after it at tt,
while the logic's control lines reach the blocks 1.75 ns and 0.93 ns after the clock edge.

## Cause

The one-hot bit pointer (sel) changes on the rising edge that starts its bit phase, so at the slow corner it
reaches the CDAC after the comparator has decided, and the bit latch waits for it. The comparator's own clock
does not pass through the logic.

## Fix

None yet; the row is met. Moving sel to the falling edge half a phase ahead would take it off the path and
give back about 2 ns at every corner with the first cut's comparator, whose outputs return to zero in the
reset half. It cannot be done as it stands, for two reasons. A comparator that holds its decision in an SR
latch would set the next bit's latch with the previous decision as soon as its pointer rises. In trim mode
the last CDAC latch takes tbit as soon as sel0 rises, which would connect the LSB capacitor before the P8
decision and change the comparator's own last decision, which the saturation test reads. The redrawn
comparator and CDAC decide which of the two outputs sets the latches, and the pointer's edge follows.
