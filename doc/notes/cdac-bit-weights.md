# CDAC bit weights against the plate parasitics

## What fails

The static SAR bench missed its 1 LSB row at every corner (1.2 LSB at tt, ss_cold and ss_hot, 1.8 LSB at ff_hot).
A bit delivers the charge of its units plus half the parasitic capacitance of a plate times the reference swing,
so a bit weighs (C + Cp/2) per unit of C. The upper bits scale their switches with their units and carry about
7 % extra charge, which the memory cells match. Bits 3 to 0 sit at the kit's smallest lvt transmission gates and
carry about 2 fF a plate beside 2.64 fF units, so they are heavy.

## Measurement

The per-bit charge was taken from a deck that holds both nodes at vcm through voltage sources, precharges the
CDAC, connects the bits one per phase and integrates the node currents. Each bit's error below is its charge
minus its units times the mean charge per unit of bits 7 to 4, in LSB (one LSB is one unit across the reference).
A run takes about 8 s.

The first cut of the bit slices gives the following errors.

| Corner | Bit 7 | Bit 6 | Bit 5 | Bit 4 | Bit 3 | Bit 2 | Bit 1 | Bit 0 | Bits 3 to 0 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.05 | -0.08 | +0.09 | +0.04 | +0.18 | +0.25 | +0.30 | +0.18 | +0.91 |
| ss_cold | -0.06 | 0.00 | +0.01 | +0.06 | +0.11 | +0.18 | +0.22 | +0.12 | +0.64 |
| ss_hot | +0.01 | -0.04 | -0.01 | +0.03 | +0.11 | +0.18 | +0.23 | +0.13 | +0.65 |
| ff_hot | -0.38 | +0.06 | +0.31 | +0.01 | +0.19 | +0.31 | +0.36 | +0.23 | +1.09 |

With every plate-side junction of the switches set to zero, bit 1 still carries 25 % extra charge at tt, so the
junctions are only about a third of the excess. The rest is switch overlap and the charge that the precharge
switches release onto the floating plates.

A behavioural SAR with these weights and a fitted memory-cell gain returns the bench's codes. It shows that the
end inputs (-126.6 and +126.6 LSB) need the memory-cell and CDAC full scales equal to within about 0.4 %. A CDAC
that is heavy by more than that converts -126.6 LSB to code 2 (1.1 LSB), while one that is light clips at code 0
(0.9 LSB).

## Attempt 1: every switch from one unit switch

Each unit capacitor got one minimum lvt transmission gate (0.42/0.15 um NMOS, 0.42/0.35 um PMOS) and one minimum
precharge pair, and the upper bits took these as kit multiples (mult = 64 down to 2). The weights became binary,
with every bit within 0.03 LSB at tt and within 0.09 LSB at ff_hot. Every bit then carries 35 % extra charge at tt
in place of 7 %, so the CDAC is 26 % heavier than the memory cells. The static bench at tt gave codes 28, 77,
127, 128, 178 and 227, a worst error of 27.1 LSB. The other corners were not run, because the gain error alone
exceeds the row. The memory cells would have to carry the same 35 % to follow, which the unit counts of the plan
do not allow, so this was dropped.

## Attempt 2: upper bits as multiples of bit 4

Bits 7 to 4 were built from bit 4's switch (0.69/1.38 um, one precharge pair) as multiples of 8, 4, 2 and 1, with
the plate wire estimates in proportion (2, 1, 0.5 and 0.25 fF), together with the plate dummies of attempt 3. The
on-resistance of the MSB is unchanged, since its widths are the same. This removes the ff_hot disorder of the
upper bits (bit 7 from -0.38 to 0.00 LSB, bit 5 from +0.31 to +0.06 LSB), but the larger precharge switches make
the whole CDAC heavier by 1.1 % at tt, 0.8 % at ss_cold and 2.3 % at ff_hot. The behavioural SAR with the measured
weights and the memory-cell gains fitted to the first cut gives end codes of 3 and 252 at tt and ff_hot, a worst
error of 2.1 LSB. The memory cells would need retuning to follow, so this was not kept. ss_hot was not run.

## Attempt 3: plate dummies on bits 3 to 0 (kept)

Each plate of bits 3 to 1 carries a dummy with its source and drain on the plate: an lvt PMOS on pa, gated by
pc, and an lvt NMOS on pb, gated by pcb. Bit 0 has the PMOS on pa only, since its pb sits at vcm and adds no
charge. The dummies turn on as the precharge switches open, and their channels take charge of the opposite sign
from the plate. The CDAC gains seven transistors, all 0.42 um wide.

Their channel charge follows the lvt threshold, while the excess they face does not. Lengths of 1, 1.25, 1.45
and 2.4 um (bits 3 to 0), set at tt, take 0.88 LSB from bits 3 to 0 at tt, 0.33 LSB at ss_cold, 0.60 LSB at
ss_hot and 2.16 LSB at ff_hot, against an excess of 0.64 to 1.09 LSB. That sizing left the group 0.31 LSB heavy
at ss_cold and 1.07 LSB light at ff_hot, with bit 0 at -0.36 LSB. The kept lengths of 0.8, 1.1, 1.25 and 2 um
split the spread between ss_cold and ff_hot, and give the per-bit errors below.

| Corner | Bit 7 | Bit 6 | Bit 5 | Bit 4 | Bit 3 | Bit 2 | Bit 1 | Bit 0 | Bits 3 to 0 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.05 | -0.08 | +0.09 | +0.03 | +0.04 | +0.06 | +0.07 | +0.03 | +0.20 |
| ss_cold | -0.06 | 0.00 | +0.01 | +0.05 | +0.05 | +0.09 | +0.12 | +0.11 | +0.37 |
| ss_hot | +0.01 | -0.04 | -0.01 | +0.03 | +0.02 | +0.05 | +0.07 | +0.02 | +0.16 |
| ff_hot | -0.38 | +0.06 | +0.32 | 0.00 | -0.13 | -0.15 | -0.16 | -0.26 | -0.70 |

Bits 3 to 0 are now within 0.12 LSB at tt, ss_cold and ss_hot and within 0.26 LSB at ff_hot. At ff_hot the
upper bits are out of order (bit 7 -0.38 LSB, bit 5 +0.32 LSB), as in the first cut, and attempt 2 shows that
this comes from their switch and precharge sizes.

The static bench gives the codes below for inputs of -126.6, -63.7, -0.6, +0.4, +64.3 and +126.6 LSB. Both
sizings return the same codes.

| Corner | Codes | Worst error, LSB | First cut, LSB |
|---|---|---|---|
| tt | 1, 64, 127, 128, 192, 254 | 0.2 | 1.2 |
| ss_cold | 2, 64, 127, 128, 192, 254 | 1.1 | 1.2 |
| ss_hot | 2, 64, 127, 128, 192, 254 | 1.1 | 1.2 |
| ff_hot | 0, 63, 127, 128, 192, 255 | 0.9 | 1.8 |

Every mid-scale and bit-6 code is now right at every corner. The row still fails at ss_cold and ss_hot, on the
-126.6 LSB input alone. The behavioural SAR fits the ss_cold codes with a memory-cell gain 0.2 to 0.5 % below the
CDAC's and an offset of 0.05 to 0.25 LSB. No size of the lower-bit dummies moves that end without spoiling the
weights at the other corners.

The trim-mode rows hold at every corner (no forced-bit error, 1.2 LSB code error), the precharge gap is 0.49 to
0.89 ns, and the MSB and node-reset switches are unchanged (1.42 and 2.31 kOhm at ss_cold).

## Also tried

- Regular-threshold dummies that stay off and couple only through their overlap: about 0.05 units per um of width
  at tt and three times that at ff_hot, too weak to use.
- A slow release of the precharge gates of bits 3 to 0 (0.42/6 um weak devices in their own drivers): the
  channel charge then returns to the reference, but bit 1's excess fell only from 0.30 to 0.23 LSB at tt.

## Open

Binary weights within a quarter LSB at every corner need a compensating charge that does not follow the
threshold, or plate parasitics that scale with the units, and the latter needs the memory cells to carry the same
fraction of extra charge. Attempt 1 with a matching change to the memory cells, or attempt 2 with the memory-cell
write switches retuned for the heavier CDAC, are the candidates. The ends of the static bench also need the
memory-cell and CDAC gains matched to within about 0.4 % at every corner.
