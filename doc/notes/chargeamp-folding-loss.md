# Charge-amplifier gain lost at the folding nodes

## What failed

The first chargegain run at the typical corner gave a charge gain of -0.64 at trim code 0, where the
mirror ratio and the output capacitance predicted about -0.84.

## Cause

The follower's drain and the folding current source both load the folding node, and their output
conductance takes part of the signal current that should enter the folding cascode. With 0.25 um followers,
1 um folding sources and a 4 um cascode in strong inversion, the cascode's gm was 85 uS against 17 uS of
conductance on the upper node and 166 uS against 34 uS on the lower one, so about 17 % of the signal was
lost on each side.

## Fix

The followers were lengthened to 0.5 um, the folding sources to 2 um at the same W/L, and the folding
cascodes widened into weak inversion. The output mirror ratio was then raised from 2.8 to 3.6 (18 output
units on 5 input units) to bring the gain between codes 3 and 4 back to -1 at the typical corner.
