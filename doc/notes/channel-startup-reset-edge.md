# Whole-channel start-up with reset released at once

## What failed

The first `make channel-startup` runs released rst_n 0.2 ns after t = 0, once with every capacitor uncharged
(uic) and once from the operating point at zero supply. In both the logic's outputs never left 0 V. No memory
cell was written and valid never rose, so the record held no conversion.

## Cause

The co-simulated RTL clears its registers on a falling edge of rst_n or at a clock edge while rst_n is low. When
rst_n starts low at t = 0 there is no falling edge, and the first clock rise (2.6 ns) comes after the release,
so every register stays unknown. A short run with rst_n released at 20 ns, after three clock edges, converted
normally. The silicon's registers are cleared by the level of rst_n, so this is a property of the simulation,
not of the logic.

## Fix

The target keeps the deck's release at 20 ns, with the supply stepping on at t = 0 and the operating point taken
at zero supply. The record (benches/records/channel_startup.txt, made on the design of commit a4e5476) gives
0.37 LSB rms over the first 20 valid codes.
