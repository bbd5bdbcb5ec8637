# Comparator decision gone by the time the logic reads it

## What failed

In trim mode the last CDAC latch holds tbit, so the saturation test needs the comparator's own last decision,
which the logic now takes from dp at the P9 rise. The comparator of the first cut has no SR latch. Its outputs
are inverters on the StrongARM's outputs, which both return to vdd in the reset half, so dp is low again
from shortly after the P8 fall and the P9 rise reads 0 whatever the decision was.

## Cause

The comparator was drawn without the SR latch that the plan gives it. The CDAC's bit latches are set and
held on their own, so the bit loop works with a return-to-zero output, but the logic cannot.

## Fix

The comparator now holds its decision in a NOR latch set by dp and reset by dn (output dh, minimum devices),
and the logic's dp input is connected to dh. dp and dn themselves stay return-to-zero, because the CDAC's bit
latches must each see one pulse. The comparator bench reads dh 50 ps before the clock rise that follows each of
its two decisions, and the row comparator_held counts the decisions that dh has lost by then (0 at tt).
