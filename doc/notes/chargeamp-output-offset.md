# Conveyor output offset in the mismatch run (open)

## What fails

In the fixed-seed mismatch run at the typical corner, some samples lose gain and linearity. Sample 2 gives
-0.72 at code 3 and -1.035 at code 7, with a jump of 0.14 between codes 6 and 7 and a carry-over of 14 %;
sample 4 gives -0.82 at code 3 and a carry-over of 10 %. The nominal circuit gives -1.007 at code 3 and a
carry-over below 0.01 %.

## Cause

Each output idles with about 40 uA from its PMOS mirror against 40 uA into its NMOS mirror. Mismatch of the
mirrors, and of the follower current that is subtracted from the folding current, leaves a net current of a
few microamperes on each output. The common-mode loop removes only the common part. The differential part
integrates on about 260 fF from the release of the output reset (P8 fall) to the opening of the write
switches (P11 rise), 13 ns, which is of the order of 150 mV, so one output cascode leaves saturation
before the residue arrives. The lvt PMOS mirror units (0.5 um by 0.5 um, Avt about 11 mV um) are the
largest contributor.

## Possible fixes

Larger mirror units lower the offset with the square root of their area, at the cost of a slower mirror
pole. A per-side current memory that stores each output's idle current while the output reset is closed
would remove the offset itself. Neither has been tried yet.
