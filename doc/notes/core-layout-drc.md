# Drawn core DRC errors

## What fails

The first layout of the drawn core to match its schematic still had about 10,000 Magic and 2,800 KLayout errors in
three rules: metal1 spacing (m1.2), metal1 area (m1.6) and MIM capacitor spacing to unrelated metal3
(capm.11).

## Cause

- The metal1 tab from a source or drain strip to its via was 0.26 um tall under a 0.38 um via pad, which
  left a 0.045 um notch between the pad and the strip (m1.2).
- The kit's device cell puts a gate contact at both ends of the gate. Only the channel-side one is used,
  and at L = 0.15 um the other has 0.067 um2 of metal1 on its own (m1.6).
- The CMFB capacitors stood 1.0 um apart, so the bottom plate of one came 1.2 um from the top plate of the
  next, where 1.34 um is needed (capm.11).

## Fix

The tab is as tall as the via pad, the unused gate contact gets a metal1 patch that takes it to
0.104 um2, and capacitors stand 1.4 um apart. Magic's full rules and the kit's KLayout deck then report
nothing.
