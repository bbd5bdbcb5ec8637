# NMOS mirror cascode biased too high

## What failed

The first chargegain run of the redrawn conveyor at the typical corner gave a least Vds - Vdsat of 37 mV, a
mean trim step of 2.6 % with codes 5 and 6 out of order, and an output leak of 4.2 %.

## Cause

The NMOS cascode gate vcnm came from a 3 um lvt diode at 5 uA, about 1.03 V. The input cascode M2C then put
its source about 0.53 V up, while its drain, node b, is held at a third of the supply (0.6 V), so M2C ran
with about 70 mV across it, and at ff_hot with its source above its drain. The output cascodes saw the same
gate, so the mirror's input and output units no longer had matched drains.

## Fix

The diode is now 1.5 um long, which puts vcnm near 0.86 V at the typical corner and the NMOS mirror units'
drains about 0.3 V above vss, 0.3 V under node b. With this bias the typical corner gives monotonic gains
from -0.886 at code 0 to -1.023 at code 7, a least margin of 28.5 mV (M2, below the 50 mV row) and a mean
step of 2.05 %, still short of the 3.0 % that the trim needs.
