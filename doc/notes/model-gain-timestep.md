# Charge integrals of the model's gain deck need a fine time step

## What failed

To shorten the model bench, the gain deck was tried with a largest internal step of 1 ns in place of the
default 0.2 ns. The run took 27 % less CPU time, but the residue charge put on the node moved from 4.49 fC
to 3.82 fC and the charge gain at code 2 from -0.951 to -0.994.

## Cause

The charges are integrals of the ammeter currents over windows of about 21 ns, and the node reset source
and the read switches move charge in edges of a few hundred picoseconds. With 1 ns steps the integrator
misses part of each edge.

## Fix

None. The deck keeps tran 0.2n, the same step as the charge-gain bench.
