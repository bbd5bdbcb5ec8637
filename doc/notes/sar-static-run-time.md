# Static SAR bench run time

## What failed

The static SAR bench took 5.5 to 6.6 CPU-minutes at tt, about twice its budget.

## Cause

The deck asked for a 20 ps print step, and ngspice takes the print step as its largest internal step when it is
the smaller, so the 510 ns run was forced through at least 25,500 points. Trapezoidal integration was tried as
well and ran slower than Gear on this deck. The 2,000 or so unit capacitors cost nothing measurable: the same run
with two MIM multiples a cell took the same time.

## Fix

A 0.2 ns print step. The codes of every conversion are unchanged at tt and the run takes 2.4 CPU-minutes.
