# Node reset closing too early

## What failed

The node reset must close only after the residue write switches and the conveyor's input switch have opened at
the P11 rise. With a 0.42/0.5 um pull-down on the PMOS reset gate, that gate crossed half the supply 0.15 ns after
nrst at tt, as fast as the drivers it has to wait for.

## Cause

While the PMOS reset switches are off, their gates present little more than overlap capacitance, so even a weak
pull-down moves the gate quickly until the channel forms.

## Fix

The pull-down is 0.42/2 um and the NMOS gate follows through a minimum inverter. The cdac_timing bench gives the
delays below, from nrst at half the supply to each gate at half the supply.

| Corner | PMOS gate closes, ns | NMOS gate closes, ns | PMOS gate opens, ns | NMOS gate opens, ns |
|---|---|---|---|---|
| tt | 0.50 | 0.76 | 0.08 | 0.12 |
| ss_cold | 0.62 | 1.02 | 0.10 | 0.15 |
| ss_hot | 0.81 | 1.19 | 0.09 | 0.14 |
| ff_hot | 0.46 | 0.64 | 0.08 | 0.11 |

The order against the charge amplifier's switches is confirmed only in the whole-channel run, whose drivers
belong to that block.
