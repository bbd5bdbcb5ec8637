# Trim pick and SNR of the model at the corners

## What failed

With the block parameters of the first-cut charge amplifier, the model's trim task picks a charge gain of
-0.911 at ss_cold (code 5) and -0.900 at ff_hot (code 0), outside the trim_model limits of -1.08 to -0.92.
tt (-0.951) and ss_hot (-0.941) meet the row. The SNR at the picked code is 59.10, 60.71, 59.61 and
57.05 dB at tt, ss_cold, ss_hot and ff_hot, so the snr row is missed at ff_hot. On the design of commit
a4e5476 the picks are -0.900 at tt (code 2), -0.910 at ss_cold (code 5), -0.946 at ss_hot (code 4) and -0.910 at
ff_hot (code 1), with 57.68, 59.74, 58.68 and 56.18 dB. With the residue capacitors of 8.0 um and the
drawn wiring in the schematic (design of commit 5e0bed4) the gain is higher at each code, and the picks are
-0.945 at tt (code 2), -0.940 at ss_cold (code 5), -0.922 at ss_hot (code 3) and -0.895 at ff_hot (code 0, the
bottom of the range), with 57.61, 59.59, 58.95 and 56.43 dB (benches/records/model_trim.txt): trim_model now
misses at ff_hot alone, where no code lies nearer zero than -0.895.

## Cause

In trim mode the quantization error is white, and its in-band power through 1 + G (z^-1 - z^-2) is least at
G = -0.961 over 2.0 to 3.33 MHz. Loop-filter noise enters as G^2 and moves the least-power gain to about
-0.945 at these corners. The first-cut conveyor's trim steps are 4.5 to 7 % and its gain range moves with
the corner (-0.65 to -1.05 at ss_cold, -0.90 to -1.26 at ff_hot), so at ss_cold the codes on either side of
the optimum give -0.911 and -0.977, with in-band powers 2 % apart. At ff_hot no code lies below -0.90, and
codes 0 (-0.900) and 1 (-0.943) differ by 0.3 % in power, about the spread of a mean over 1,048,576
conversions of band-limited noise.
At ff_hot the loop-filter estimate is 368 uV in band (C_bf of 689 fF at the low capacitor corner) against the
150 uV of the noise budget, and it alone takes the SNR below 58 dB.

## Fix

None in the model. The conveyor without folding, with 3.5 % trim steps and lower loop noise, is expected to
close both rows, and the model bench takes its parameters from it through the same decks once it is in the
channel. The records are benches/records/model_trim.txt and model_overload.txt.
