# Auxiliary amplifier gain halved by its tail

## What failed

With each auxiliary amplifier comparing its own conveyor input with vcm, the residue on the node decayed with a
time constant of about 2.3 ns at the typical corner, where (gm_n + gm_p)(1 + A) predicted 1.2 ns, and 8 % of
the residue charge was still on the node when the write ended.

## Cause

The amplifier is a differential pair with diode loads. With one gate on vcm, its tail node follows half of the
input, so the gain onto the output diode is gm / (2 gm_d), about 1.7, not the 3.4 of gm / gm_d. Making it up
with current would have doubled the amplifiers' 80 uA.

## Fix

Each side's amplifier now takes the other side's conveyor input as its reference, and the two amplifiers
became one pair: each side keeps its input device and diode load and half of a tail that both share (node ta). A residue moves the two
inputs in opposite directions, so the pair sees twice the input and each side gets the full gm / gm_d. The
common mode of the node is no longer boosted; it is carried by the input devices alone and reset with the
node. The decay time constant fell to 1.1 ns and the conveyed charge rose from 92 % to 95 % of the residue. Sharing
the tail also keeps the tail's noise in the common mode and saves 40 uA.
