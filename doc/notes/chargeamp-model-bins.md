# Current ratios broken by model bins

## What failed

The upper folding sources of the conveyor carried 24.7 uA where 33 uA was set by a 6.6 to 1 width ratio
against the bias diode, and the conveyor output idled with 43 uA flowing into vcm through the output reset.

## Cause

The SKY130 transistor models are binned by width and length. A 1.15 um bias diode and a 7.6 um folding
source fall in different bins, so equal current density at equal gate voltage no longer holds.

## Fix

Every ratioed device is now a multiple (mult) of one unit instance of the same width and length: 5 uA
current-source units for the folding sources, replica and bias diodes, and common units for the mirrors,
cascodes and common-mode control devices. Trim legs remain separate instances.
