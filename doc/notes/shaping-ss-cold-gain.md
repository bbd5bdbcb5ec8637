# Residue weights outside the trim range at ss_cold

## What fails

The shaping bench (zero input, trim mode, trim code 4) gives residue weights of -0.820 and +0.820 at ss_cold,
outside -1.12 to -0.88 and 0.88 to 1.12. The other corners meet both rows.

The table below lists the fitted weights at trim code 4 over the four corners. The fit leaves at most
0.0015 LSB rms of the node charge at any corner, so the loop is linear and the two paths stay equal and
opposite. Only their common gain moves.

| Corner | z1 | z2 | Fit residual, LSB rms |
|---|---|---|---|
| tt | -1.058 | +1.057 | 0.0014 |
| ss_cold | -0.820 | +0.820 | 0.0009 |
| ss_hot | -0.925 | +0.926 | 0.0012 |
| ff_hot | -1.085 | +1.085 | 0.0015 |

## Cause

The weights are the charge amplifier's charge gain at the bench's code. At tt the fit's -1.058 agrees with
the chargegain bench's -1.064 at code 4, and the chargegain runs of the first cut put the untrimmed gain near
-0.81 at ss_cold, where the conveyor loses gain and headroom at 0 C. A gain 18 % short of -1 lies beyond what
the +/-12.25 % trim can reach.

## Fix

None in the channel. The charge amplifier's gain spread over the corners is the conveyor's to close. The rows
stay unmet at ss_cold with their measured values until then.
