# Loop noise integrated over too short a window

## What failed

The loop-noise bench and the model's noise deck weighted the a1 plate noise by 4 sin^2(pi f T) with T the
10.42 ns of the transfer (P9 and P10), but the conveyor output z floats from the output reset's opening at the P8
fall to the write's opening at the P11 rise, 13.02 ns. The residue therefore carried more noise than the benches
counted (design review R13).

## Cause

The window was taken from the write pulse, not from the time in which z integrates the conveyor's noise.

## Fix

Both decks now use the 13.02 ns float time, and the loop-noise arithmetic moved from the deck into
meas/lfnoise.py with its tests, which reproduce the old figures exactly at the old window. At tt the conveyor's
term rose from 240 to 262 uV on the same spectrum. With the converged operating point of the note on the
loop-noise operating point, the CI run of commit 0553f12 gives 241 to 339 uV over the corners (schematic), and
the model's SNR at tt fell to 57.85 dB.
