# Mirror input levels from triode devices at the slow corner

## What failed

The first bias generator made the mirrors' regulation levels as a 5 uA current through long lvt devices with
their gates at the opposite rail, meant as 60 kOhm resistors (vdd - 0.3 V and 0.3 V, then lowered by a second
device). At ss_cold the PMOS level came out at 0.32 V instead of about 1.13 V, the conveyor's input branch
fell to a few nanoamperes, and the operating point was lost.

## Cause

With W = 0.42 um and L of 1.5 to 2 um, the devices could carry only about 4 uA when saturated at the slow,
cold corner, so the 5 uA sink pulled them out of their linear region.

## Fix

The levels now come from three equal lvt PMOS diodes in series, each in its own well with its body on its
source, which split the supply into thirds at every corner (0.6 and 1.2 V at 1.8 V). They are 10 um wide so
that their current, about 0.1 nA at ss_cold, stays far above the leakage of the amplifier gates they drive.
A divider of 4 um devices at L = 0.5 um carried 17 pA at ss_cold and lost its taps to leakage in the full
circuit.
