# Residue weights fitted from the code error

## What failed

At the typical corner the channel bench fitted the code error of a -6 dBFS tone to the residues of the same
and the two previous conversions, and gave -1.51 for the previous residue and +2.06 for the one before it
against -1 and +1, and -1.5 to -16 over the corners. A fit with five taps spread weight over e(n) to e(n-4),
as if residue charge acted for longer than two conversions. A hand run had already shown that every pair is
written, read and reset in its own conversions, and that the charge amplifier alone returns -1.06.

## Cause

The code error holds more than the shaped residue. The first cut's CDAC has a step of about 1.1 LSB at
mid-scale. In the zero-input run code 128 takes 1.23 LSB of charge off the node and code 126 takes -1.90 LSB,
against 0.5 and -1.5 LSB by design (LSB here is a 64th of the MSB's charge). The sampler's charge gain and
the node's voltage scale, which changes by up to a quarter between the two MSB directions, add more. All of
them follow the code, and the code follows the residues, so with 30 rows the fit moves them onto the residue
taps.

## Fix

The weights are measured in their own bench (shaping), with zero input in trim mode, so that the residues are
white and the code stays near mid-scale. The node charge just before P1 is regressed on the quantization
errors of the two previous conversions, each the charge left on the node just before P9 with its sign
changed, and the node capacitance of each instant comes from the MSB step in P1. The CDAC's errors then do
not enter, because both charges are read from the node. At tt the fit gives -1.058 and +1.057 over ten
conversions and leaves 0.0014 LSB rms, so the loop returns the residues as designed, with the gain of the
trim code in use. The channel bench no longer fits the residues.
