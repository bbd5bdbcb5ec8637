# Common mode of the residue path at ff_hot

## What failed

The model's gain deck measured a common-mode charge gain of the residue path of +0.54 to +0.88 at tt,
ss_cold and ss_hot, and +1.39 at ff_hot (worst trim code). The node's common mode follows
cm(n) = x(n) - g (cm(n-1) + cm(n-2)), whose poles then lie at a radius of 1.18, so the common mode of the
conversion node is not stable at ff_hot. Since the conveyor's followers run at twice the current
(doc/notes/chargeamp-real-node-transfer.md), the CI run of commit a4e5476 reads +0.62 at ss_cold, +1.02 at tt,
+1.04 at ss_hot and +1.53 at ff_hot, with pole radii of 0.79, 1.008, 1.019 and 1.24, so the common mode now sits
at the edge of stability at tt and ss_hot too.

## Cause

The first-cut residue memory stores each residue on two grounded capacitors, one a side, so a residue keeps
its common mode, and the crossed conveyor outputs return it with the same sign on both paths (design review
R14).

## Fix

None in the model, which carries the common mode as its own state and lets only the difference reach the
comparator. The floating residue capacitors of the conveyor rework store no common mode. The model bench
prints cm_gain and cm_pole_radius, so the fix can be seen there.
