# Trim steps out of order on the drawn core

## What fails

A spine order that put the switch drivers' spines in the middle of the field, with the trim-leg gate
lines beside them, gave a charge gain at tt of -0.957, -1.001, -1.047 and -1.094 at codes 0 to 3 but
-1.058 at code 4, so the bit-2 leg weighed less than bits 0 and 1 together. ss_cold showed the same step
(-0.932 at code 3, -0.838 at code 4).

## Cause

The trim legs' gate lines (tn0 to tnd2, tp0 to tpd2) are held by small pass gates in the logic bank and
carry about 130 fF each on the drawn core. In that order tn2 and tnd2 ran beside zrst_g, whose edge at
every transfer kicked the bit-2 legs' cascode gates, which the pass gates could not restore in time.

## Fix

The spine order went back to the driver spines at one end of the centre columns, an empty column away
from the trim lines, with the CMFB lines between supplies at the other end. The codes then rise
monotonically at every corner.
