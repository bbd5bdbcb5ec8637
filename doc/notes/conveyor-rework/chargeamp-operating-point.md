# Operating point of the chargegain bench under sign-off options

## What failed

Run through the sign-off command, chargegain spent more than three minutes per trim code: gmin and source
stepping failed, and the transient operating point ramp took most of the time. The same deck and netlist
found its operating point by gmin stepping in 10 s when ngspice ran without the HSPICE compatibility mode
that the sign-off command selects.

## Cause

The boosted input, the two regulated mirrors and the cross-coupled break-before-make gates give Newton's
method several loops with high gain to start from. The project's default integration method (gear) also
took about three times as long as trap on this deck.

## Fix

The deck sets .nodeset guesses for the replica gates, the input gates, the auxiliary outputs, the conveyor
inputs, the mirror input nodes and the mirror gates, and selects trap with KLU. The operating point is then
found by gmin stepping. The deck still takes about a minute per code under the sign-off options, against
about 40 s without them.
