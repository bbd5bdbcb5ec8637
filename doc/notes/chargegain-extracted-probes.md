# Charge-gain bench void on the extracted core (open)

## What fails

Every chargegain run on the extracted core ends with about 540 ngspice errors, so signoff takes no figure
from it and prints core_gain (and, in the channel configuration, gain_corners, carryover and
conveyor_headroom) as not measured. The transients themselves complete, and the measures the gain is
made of (rd2, rd3, rd4, qr1, qr2) are in each run's log.

## Cause

The headroom part of the deck saves and reads device parameters by the schematic's instance names
(@m.xdut.xconveyor.xmfpn.msky130_fd_pr__nfet_01v8_lvt[vds] and so on). The extracted netlist is flat and
its devices are renumbered, so those vectors do not exist, each let that reads them fails, and so does
every measure of mm. Listing mm in the bench's may_fail does not help, because the failed lets are errors
of their own.

## Fix

None in the deck yet. The headroom figure needs the schematic (signoff's --schematic) or node voltages
that the extraction keeps by name. Until then the gains below were worked out by hand from each run's
measures with the deck's own formula, G = (rd3 - rd2) / (qr2 - qr1), best code nearest -1.
