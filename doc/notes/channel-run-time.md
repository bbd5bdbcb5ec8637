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

The channel, power and start-up decks set trapezoidal integration, device bypass and a relative tolerance of
2e-3, and no longer force a maximum step. This has a price in accuracy. A rerun of the first nine valid codes
at tt with the default tolerances gave codes that differ by up to 2 LSB, since the error-feedback loop carries
any change in a residue into the later codes, and an rms code error of 0.64 LSB against 0.77 LSB. The node
residues of the two runs differ by up to 0.8 LSB, so the noise-shaping fit of the channel bench is not
reliable to better than that either. The deck was also cut to 2.3 us, which still holds 32 valid
conversions after the four that valid holds off. A typical-corner run then took 31 minutes with seven runs
sharing the machine. That is still beyond CI's 30-minute aim once the eight channel runs of the corners and
the mismatch samples are followed by the start-up runs. Fewer devices in the CDAC and the residue memory
are the next step.
