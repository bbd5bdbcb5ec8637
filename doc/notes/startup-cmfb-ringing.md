# Common mode not settled after start-up

## What failed

In the first cut's start-up bench (whole channel, 1.3 us), the CMFB control lines and the conveyor outputs'
common mode at the end of each write had not settled by the end of the run. They rang with a period of about
three conversions, about 10 mV after twenty conversions.

## Cause

The residue capacitors were single-ended, one to ground on each side, so they stored common-mode charge. The
crossed outputs flip the common mode and the swapped read of a2 does not, which gave the common mode a loop
gain of +0.62 through the residue memory (design review R14), with poles at 0.79 and a period of 3.2
conversions.

## Fix

Each residue pair is now one floating cap_mim_m3_1 from its p plate to its n plate, so the memory holds no
common-mode charge and the CMFB alone sets the outputs' common mode. The startup row now runs on a block bench
of the charge amplifier and bias (2.5 us from zero charge, rst_n released at t = 0). At the typical corner the
last line to settle is ctln, at 0.57 us.
