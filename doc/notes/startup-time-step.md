# Start-up read late from a coarse time step

## What failed

The startup block bench gave 2.07 us at tt, over the 2.0 us row, but 0.26 us at ss_cold, ss_hot and ff_hot.
The line that settled last was the CMFB control ctlp. Its samples, taken 50 ps before each residue write ends,
sat within 0.2 mV of the final value from 0.32 us on, except for single samples of -2.27, -2.24, -1.07, -0.79
and -2.27 mV at 1.20, 1.39, 1.45, 1.76 and 2.01 us, just outside the 2 mV band. They followed no pattern of the
residue pointers.

## Cause

The deck's transient allowed 0.5 ns steps, and the saved points around the sample instants were 0.36 to 0.50 ns
apart. ctlp ramps by about 5 mV/ns during the write, so a sample interpolated across one such step lands up to
2.5 mV off the waveform. The scattered samples were the interpolation, not the circuit.

## Fix

The step is held to 0.1 ns. The same bench then settles in 0.26 us at every corner, and at tt ctlp, ctln, z_p
and vcmp stay within 0.01 mV of their final values from 0.3 us on. The bench costs about 2.5 CPU-minutes a corner in place of 0.7.
