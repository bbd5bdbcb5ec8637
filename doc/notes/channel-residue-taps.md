# Residue returned with the wrong weights in the channel (open)

## What fails

At the typical corner the channel converts with 0.99 LSB rms of code error over 32 conversions, but the fit of
the code error to the residues does not show NTF = 1 - z^-1 + z^-2. Against the residue of the same conversion,
the previous residue has a weight of -1.51 (shaping_z1, aim -1) and the one before it +2.06 (shaping_z2, aim +1).
A fit with five taps gives -1.49, +1.30, -2.08, -0.84 and -0.99 for e(n) to e(n-4), so residue charge acts for
longer than two conversions.

## Cause

Not found yet. The charge amplifier alone returns -1.06 at the trim code that the channel uses, and its
carry-over is below 0.01 %, so the extra weight arises in the channel. Candidates are a residue pair that is
not fully reset between its read and its next write, charge that the conveyor leaves on the node at the end
of P10, and the control sequence of the residue pairs as the transistors see it.

## Fix

None yet. The rows shaping_z1 and shaping_z2 stay open.
