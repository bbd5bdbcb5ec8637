# Loop-filter noise at the hot corners (open)

## What fails

The lfnoise estimate of the conveyor without folding is 47 uV at tt and 33 uV at ss_cold, but 178 uV at
ss_hot and 270 uV at ff_hot, against the specification's 200 uV (aim 150 uV).

## Cause

Not found yet. At 30 MHz, near the peak of the float-time weighting, the plate-difference noise at ff_hot is
twice that at tt, and most of it comes from the NMOS mirror input devices (M2, about 40 %), the auxiliary
input devices (MAX, about 20 %) and the NMOS output units (MNO, about 15 %). The operating points at ff_hot
look normal (branch 11 uA, regulated nodes within 30 mV of their levels). Four changes were tried at ff_hot
and moved the figure little:

| Change | ff_hot, uV |
|---|---|
| one shared tail for both auxiliary amplifiers (kept) | 278 |
| NMOS mirror units 0.84 um wide | 287 |
| NMOS mirror units 0.8 um long | 270, and tt rose to 200 |
| NMOS cascode diode 1.5 um long (kept) | 270 |

## Next

Separate the temperature from the process by running ff at 27 C and tt at 85 C, and list the contributions
over the whole band rather than at one frequency.
