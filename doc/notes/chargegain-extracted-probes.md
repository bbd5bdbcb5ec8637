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
that the extraction keeps by name. Until then the gains were worked out by hand from each run's measures
with the deck's own formulas: G = (rd3 - rd2) / (qr2 - qr1), the best code being the one nearest -1, and
carry-over = |rd4 + 2 rd3 - rd2| / |rd3 - rd2|.

The table gives the drawn core's figures from one chargegain run at each corner (extracted, parasitics
"c"), against the limits of core_gain (-1.04 to -0.96) and of the carryover row (at most 1 %).

| Corner | Best code | Gain at best code | Gain over codes 0 to 7 | Carry-over at best code | Supply |
|---|---|---|---|---|---|
| tt | 3 | -1.0006 | -0.883 to -1.199 | 23.0 % | 288 uA |
| ss_cold | 7 | -1.0213 | -0.658 to -1.021 | 11.6 % | 297 uA |
| ss_hot | 6 | -1.0084 | -0.769 to -1.055 | 12.0 % | 279 uA |
| ff_hot | 2 | -0.9872 | -0.914 to -1.190 | 19.8 % | 267 uA |

The schematic gives -1.0071 at code 3, a carry-over of 0.004 % and 239 uA at tt. Each run took about
4 CPU-minutes at tt and 5 at the other corners, against 2.3 for the schematic.
