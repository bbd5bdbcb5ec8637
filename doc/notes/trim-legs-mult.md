# Trim legs drawn as one instance with mult

## What failed

The conveyor's trim and dump legs of 2 and 4 units were each one instance with mult = 2 or 4. Copies made
with m or mult share one mismatch draw in the kit's models, so the mismatch run treated a 4-unit leg as one
device scaled by four, and its spread of the trim steps was not the spread that separate units give. The
architecture asks for binary trim devices as separate instances.

## Cause

The first-cut conveyor gave every ratioed device as a multiple of one unit instance, which keeps the ratios
within one model bin (see the note on current ratios broken by model bins). The trim legs took the same form.

## Fix

Each 2- and 4-unit leg (MPPT1, MPPT2, MPPD1, MPPD2 and their NMOS and n-side counterparts) is now an instance
array of unit devices in xschem/welcs_conveyor.sch, for example MPPT2[3:0], so every unit draws its own
mismatch. The drawn core's LVS still matches, because netgen compares parallel units as one device. The gain_mismatch
samples were run again on the split legs (chargegain at tt, 12 samples, schematic).

The twelve samples now give a best-code gain of -0.976 to -1.032 (three bisection runs each), all within
-1.04 to -0.96, where the single-instance legs gave two samples outside (-0.940 and -1.047). Adding instances
changes the order in which the kit's mismatch draws fall on the devices, so the two sets are different
fixed-seed samples of the circuit, not the same samples with the legs split.
