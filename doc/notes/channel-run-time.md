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
conversions after the hold-off for the channel (1.535 us) and 12 for the shaping bench (1.035 us). The
table below gives the measured cost of one run, on one thread, with other runs sharing the machine.

| Run | Record | CPU-minutes |
|---|---|---|
| channel bench, tt | 20 conversions | 22.2 |
| channel bench, ss_cold, ss_hot, ff_hot | 20 conversions | 22 to 24 (elapsed) |
| shaping bench, tt | 12 conversions | 15.5 |
| shaping bench, ss_cold, ss_hot, ff_hot | 12 conversions | 14 to 15 (elapsed) |
| channel reference, reltol 1e-4, tt | 20 conversions | 43.1 |
| channel, 32 conversions, tt | 32 conversions | 31.6 |

## Still open

One channel run costs about twice the 10 to 15 CPU-minutes that the plan allowed. The channel's four corners
and four mismatch samples and the shaping bench's four corners add to about 240 CPU-minutes, beyond the 200
CPU-minutes that CI as a whole may take, before any other bench. Run side by side on 8 cores they take about
25 minutes. Fewer devices in the CDAC and the residue memory remain the next step, and a shorter record for
the mismatch samples would need a row of its own.
