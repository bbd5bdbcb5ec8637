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

## Later finding

The scatter was not interpolation alone. With the trapezoidal rule at 0.5 ns and two idle pulse sources that
put time points 25 ps apart over 0.1 ns either side of every sample, the samples of ctlp still jumped by up
to 2.3 mV at single conversions, and the bench read 2.07 us at tt. At 0.25 ns it read 1.76 us. The
trapezoidal rule's error after the switched-capacitor steps of the CMFB, not the spacing of the saved points,
moved those samples. The bench now uses Gear integration at 0.5 ns. It settles in 0.26 us at tt, its samples
of ctlp, ctln and z_p stay within 0.2 mV of their final values from 0.3 us on, and it takes 1.3 CPU-minutes a
corner in place of about 3.
