# Both CDAC polarities set by one decision

## What failed

With the comparator's input and latch devices enlarged for offset, the static SAR bench at ff_hot converted
-63.7 LSB to code 127 instead of 64. Bit 6 was decided high and every later bit high as well, so the charge of
bit 6 never reached the node.

## Cause

During evaluation op and on first fall together, and only then does the latch pull them apart. The larger NMOS
latch (2 x 5/0.4) against a single 5/0.4 PMOS latch let this common-mode dip run deep, and the output inverters
(2/1 um, threshold near mid-rail) passed it on. With 0.2 mV at the input, the losing output rose to 0.94 V at
ff_hot, 0.74 V at tt and 0.50 V at ss_cold. At ff_hot that is well above the threshold of the set devices in the
CDAC latches, so the losing polarity began to set as well and the interlock between the two polarities lost the
race. With both polarities closed, the bit's plates short node_p to node_n.

## Fix

The PMOS latch is doubled (2 x 5/0.4), which holds the dip near 1.1 V, and the output inverters are skewed to
0.84/3 um, which moves their threshold near 0.6 V. The losing output now peaks at 0.14 V at ff_hot and ss_cold
with 0.2 mV at the input.
