# Common mode not settled after start-up (open)

## What fails

In the startup bench at the typical corner (zero charge, supply ramp, rst_n released at 30 ns, every delay at
2), the CMFB control lines and the conveyor outputs' common mode at the end of each write have not settled by
the end of the 1.3 us run. The common mode at the end of the write runs 1.07, 0.61, 0.90, 1.03, 0.78 V over
the first conversions and still swings by about 10 mV after twenty, with a period of about three conversions.
The bias lines settle within two conversions.

## Cause

Not found yet. The continuous-time common-mode loop has 98 degrees of phase margin in the write phase, so the
ringing comes from the sampled behaviour, in which the output is reset every conversion and the switched
capacitors correct the control node once a conversion.

## Fix

None yet. The startup row stays open. The run covers 1.27 us after the release, so it cannot show a settling
time between about 0.9 us and the 2 us limit; the run is to be lengthened once the ringing is understood.
