# Charge-gain bench void on the extracted core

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

The deck reads the device parameters only where the configuration does not set welcs_extracted
(signoff/welcs_chargeamp.toml sets it), so the extracted runs print the gain and carry-over and leave the
headroom to the schematic. The arithmetic is in meas/chargegain.py. The figures of the drawn core are in the
notes on its carry-over and output parasitics. The first layout's figures (best-code gain -1.0006 to -1.0213,
carry-over 11.6 to 23.0 %) counted the read offsets of an asymmetric layout as gain and as carry-over, as the
note on the core's carry-over shows.
