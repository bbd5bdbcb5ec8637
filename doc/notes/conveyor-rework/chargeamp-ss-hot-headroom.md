# Conveyor headroom at the slow, hot corner (open)

## What fails

chargegain at ss_hot (1.7 V, 85 C) gives a least Vds - Vdsat of -54 mV, against the 50 mV of
conveyor_headroom, at the transfer's peak. The same run gives an effective input conductance of 322 uS per
input device against 510 uS.

## Cause

The table lists the devices with the least margin at code 7.

| Device | Vds, V | Vdsat, V | Margin, mV |
|---|---|---|---|
| M1C, input cascode of the PMOS mirror | 0.187 | 0.241 | -54 |
| MAT, shared tail of the auxiliary pair | 0.303 | 0.328 | -25 |
| MPM, common-mode control | 0.284 | 0.256 | 28 |
| M2, NMOS mirror input | 0.144 | 0.113 | 31 |

M1C carries 9 uA in 2.64 um, so its Vdsat is near 0.24 V when hot, and node a rises with the residue toward
the cascode's source. The tail of the auxiliary pair sits at the conveyor input less the pair's Vgs, 0.30 V,
where its 2 um units need 0.33 V. The input conductance falls with the pair's gm when its tail leaves
saturation.

## Next

Widen M1C and MPC together (keeping their 11 to 25 ratio) to bring their Vdsat near 0.17 V, and build the
tail from wider, shorter units; then check the mirror outputs' drains against sp and the noise again.
