# Channel codes that depend on the simulator's tolerance

## What failed

The channel bench at tt with reltol 1e-3, trapezoidal integration, no device bypass and KLU was compared with
a reference run of the same deck at reltol 1e-4 (make channel-reference). Over the first 11 conversions the
node before each of the 99 bit edges stays within 0.104 LSB of the reference (0.042 LSB rms, one edge above
0.1 LSB). In conversion 11 the node sat 0.07 LSB from the threshold at bit 2, the decision went the other
way, and from there the two runs follow different codes. Seven of the 20 codes differ by one LSB, and the code
error is 0.56 LSB rms against 0.88 LSB rms in the reference.

## Cause

The error-feedback loop carries every difference in a residue into the next conversions, so any tolerance
that leaves the node a fraction of an LSB off will sooner or later meet a near tie and change a code. The
function rows therefore carry about 0.3 LSB rms of simulator spread at this record length, on top of the
design's own error.

## Fix

None that keeps CI within its time. The reference run costs 43.1 CPU-minutes against 22.2 for the bench. The
bench keeps reltol 1e-3 without bypass, which resolves the node to a tenth of an LSB wherever the two runs
share their codes, and the function rows are read with the spread above in mind.
