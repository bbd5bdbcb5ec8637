# Trim pick pulled down by the band-pass filter

## What failed

The first run of the model bench at tt picked trim code 0, a charge gain of -0.855, in trim mode. The
in-band power rose steadily from code 0 to code 7, so trim_model (-1.08 to -0.92) was missed although code 2
gives -0.951. A plain loop of the same equations, with the band power taken from an FFT, had its least power
at a gain of -0.90 to -0.95.

## Cause

The trim task filtered the codes with a fourth-order Butterworth high-pass at 2.0 MHz and the same low-pass
at 3.33 MHz. In trim mode the shaped error outside the band is about 30 times the in-band level (|NTF|
reaches 3 at fs/2), and the filter's skirts attenuate it by only 14 to 30 dB near the band edges. The
measured power was therefore mostly out-of-band error, which grows with |G| as 1 - 2G at fs/2, so the task
always preferred the smallest gain.

## Fix

The band-pass is now a 255-tap windowed-sinc FIR with a Blackman window, about 74 dB of stop band and a
0.35 MHz transition. Its output is squared at every fourth conversion, which keeps 262,144 terms in each
mean at a quarter of the cost. At tt the powers now have their minimum at code 2 (-0.951), with code 1
(-0.901) within 1 % of it.
