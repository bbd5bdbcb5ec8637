# Residue returned with the wrong weights in the channel (open)

## What fails

At the typical corner the channel converts with 0.99 LSB rms of code error over 32 conversions, but the fit of
the code error to the residues does not show NTF = 1 - z^-1 + z^-2. Against the residue of the same conversion,
the previous residue has a weight of -1.51 (shaping_z1, aim -1) and the one before it +2.06 (shaping_z2, aim +1).
A fit with five taps gives -1.49, +1.30, -2.08, -0.84 and -0.99 for e(n) to e(n-4), so residue charge acts for
longer than two conversions.

## Cause

Not found yet. The charge amplifier alone returns -1.06 at the trim code that the channel uses, and its
carry-over is below 0.01 %.

A hand run of the channel deck at tt over the first ten conversions, with the residue plates and the residue
controls saved, ruled out the sequence. Each conversion writes a1[n mod 2] and a2[n mod 3], reads
a1[(n-1) mod 2] and a2[(n-2) mod 3], and resets the rest, as designed. Every written pair holds about 20 times
the node's residue voltage, which fits a charge gain near -1.1 on the node's 1.7 pF of differential
capacitance. The pairs that are read are drained to within 0.1 mV by the end of P10, and the node to within
0.08 mV. A held a2 pair drifts by 0.3 to 1 mV (3 to 8 %) over the conversion in which it waits.

With the residues of the 32-conversion run, the prediction -e(n) + e(n-1) - e(n-2) correlates with the code
error by 0.84 and has 0.56 LSB rms against 0.98 LSB rms of code error. The loop therefore shapes, but other
errors (the sampler's charge gain, its 0.3 ns lag, the node's voltage scale, which differs by up to a quarter
between the two directions of the MSB) enter the fit. The next step is to take them out of the code error
before the fit, or to fit the residue weights from the node voltage at P0 directly.

## Fix

None yet. The rows shaping_z1 and shaping_z2 stay open.
