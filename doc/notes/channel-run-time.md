# Whole-channel run too slow for CI

## What failed

The first whole-channel runs at the typical corner did not finish within the bench's 40-minute time-out. A hand
run of the first microsecond took 13.5 minutes, and the 2.6 us deck would have needed about an hour.

## Cause

The channel holds about 1,300 BSIM4 devices (the CDAC 557, the memory cells 312, the residue memory 240, the
conveyor 134). Each Newton iteration took 11 ms of device evaluation, and the deck forced a 50 ps maximum step
and inherited Gear integration from the configuration, which rejected more points than the trapezoidal rule.
Most time points fall in the 1.3 ns after each rising clock edge, where the logic's outputs, the comparator and
the CDAC switches all move.

## Fix

The decks set trapezoidal integration and no longer force a maximum step. The first fix also set device
bypass and a relative tolerance of 2e-3, which moved codes by up to 2 LSB through the loop. The channel and
shaping benches now use KLU without bypass at reltol 1e-3, which resolves the node to a tenth of an LSB of a
reference run (see the note on the simulator's tolerance), and record no more than their rows need: 20
conversions after the hold-off for the channel (1.535 us), 8 for its mismatch samples and 8 for the shaping
bench (0.785 us). The table below gives the cost of one run of the first records, before the redrawn CDAC and
the shorter shaping record, on one thread, with other runs sharing the machine.

| Run | Record | CPU-minutes |
|---|---|---|
| channel bench, tt | 20 conversions | 22.2 |
| channel bench, ss_cold, ss_hot, ff_hot | 20 conversions | 22 to 24 (elapsed) |
| shaping bench, tt | 12 conversions | 15.5 |
| shaping bench, ss_cold, ss_hot, ff_hot | 12 conversions | 14 to 15 (elapsed) |
| channel reference, reltol 1e-4, tt | 20 conversions | 43.1 |
| channel, 32 conversions, tt | 32 conversions | 31.6 |

## Still open

The four mismatch samples of the channel now stop after the eight codes that their row needs, and the shaping
bench after eight codes, which brought a whole CI run to about 200 CPU-minutes (see the note on the CI run
time). The channel's corners still cost about 17 to 18 CPU-minutes each, so fewer devices in the residue
memory and the memory cells' drivers remain the next step.
