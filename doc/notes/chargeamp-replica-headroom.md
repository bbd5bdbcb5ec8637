# Follower replica and input switch at the slow, cold corner

## What failed

At ss_cold (1.7 V, 0 C) the charge gain at code 3 fell to -0.76 against -0.99 at the typical corner, and
the node still held a fifth of the residue at the end of P10.

## Cause

Three devices ran out of headroom or gate drive. The standard-threshold PMOS that fed the nmos follower
replica had 0.24 V across it with a Vdsat of 0.30 V, so the follower current fell from 30 uA to 23 uA. The
input switch's lvt NMOS, with its body at vss and its source at 0.9 V, had 0.8 V of gate drive against a
threshold near 0.75 V and left the lvt PMOS alone at about 1.2 kOhm. The testbench's own node switch was
also too small, so the read-back window missed part of the returned charge.

## Fix

The replica is fed from low-threshold PMOS and NMOS mirrors with cascoded references. The input switch's
NMOS sits in its own p-well tied to X. The testbench node switch was enlarged to 8 um / 16 um.
