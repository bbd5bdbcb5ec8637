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

The logic reads dp only in trim mode, where there is no other source, and keeps judging saturation on the
CDAC latches' decisions in normal mode, where they equal the comparator's. In trim mode the saturation test
is right only once the comparator holds its decision in an SR latch through the reset half, as planned. Until
then a trim-mode conversion whose comparator decisions are all ones is not taken as saturated, and one whose
first seven decisions are zeros is, whatever its last decision. The zero-input trim-mode runs stay near
mid-scale and never reach either case. The logic testbench models the held output and covers both cases.
