# Leaf netlists lose ports past the first header line

## What failed

Sign-off runs of chargegain stopped with "Too many parameters for subcircuit type welcs_resmem".

## Cause

xschem wraps a long .subckt line and writes the continuation of the top cell's header as a comment
("*+"), like the header itself. The netlist rule un-comments only the first line, so every port after
the wrap is lost.

## Fix

The ports of welcs_conveyor, welcs_resmem and welcs_cmfb were given short names (np, nn, zp, zn, and
w10 to s22 for the residue controls), so that each header fits on one line. welcs_chargeamp maps them to
the interface names.

The netlist rule in the Makefile now also un-comments the continuation lines, which the CDAC's header needs.
