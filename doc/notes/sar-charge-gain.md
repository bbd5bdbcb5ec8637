# SAR code gain from memory-cell charge injection

## What failed

The first run of the static SAR bench at the typical corner returned code 25 for an input of -100.3 LSB
and code 193 for +63.2 LSB, errors of 2.2 and 2.3 LSB against the 1 LSB row. Inputs near zero were
converted correctly, so the bit loop itself worked and the error grew with the input.

## Cause

The SAR compares charge, so its gain is the ratio of the charge that a memory cell delivers per volt of
input to the charge that a CDAC capacitor delivers per unit of weight. Both sides carry more than their MIM
capacitor:

- A memory cell adds its top-plate junctions (write and read TGs) and, at the sample instant, half the
  channel charge of the write TG. That channel charge grows with the input level for both the NMOS and the
  PMOS of a transmission gate, so it acts as extra sampling capacitance. With 3 um / 6 um write TGs the held
  voltage was 4.8 % above the input at tt (3.7 % at ss_cold, 5.8 % at ff_hot), on top of 4.5 % of junctions.
- A CDAC capacitor adds its plate parasitics, which are charged to vrefp or vrefn and join the node, about
  5 % for the MSB, and about 1 % from the precharge switches' injection.

The memory cell came out about 3 % stronger than the CDAC, which matches the code errors.

A dummy switch on the top plate restores the held voltage but not the charge, because the dummy's channel
stays on the plate and returns its charge when the cell is read. It was tried and removed.

## Fix

The write TG was reduced to 2 um / 4 um, which cuts the injected charge by a third, and the read TG to
2.5 um / 5 um. The CDAC node TGs were widened by 10 % (5.5 um / 11 um for the MSB), which also lowers their
on-resistance. The memory cell and the MSB then carry about the same fraction of extra charge, and the typical
corner converts -100.3 LSB to code 27 and +63.2 LSB to code 190, a worst error of 0.7 LSB.

The match rests on junction and channel charges that move differently over the corners, so the static bench
runs at every corner.
