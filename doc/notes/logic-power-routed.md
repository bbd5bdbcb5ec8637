# Routed logic draws twice the estimated power

## What failed

The power row takes the logic from a Yosys netlist of its own, because benches share no results, and gives
0.521 mW at tt. The logic flow applies the same recorded activity to its routed netlist and extracted
parasitics at tt, and gets 1.24 mW with the stock clock buffers and 1.08 mW with the smaller ones that the
flow now uses (routed_logic_mw of the logic_flow bench). With the 0.596 mW that the power deck measures on the
analog blocks, the total would be 1.68 mW against the 1.6 mW limit, while the power row prints 1.117 mW.

The table gives the routed logic's power by group at tt.

| Group | Synthesised netlist, mW | Routed, clkbuf_16 tree, mW | Routed, clkbuf_8 tree, mW |
|---|---|---|---|
| Registers | 0.346 | 0.378 | 0.375 |
| Gates and buffers | 0.100 | 0.379 | 0.380 |
| Clock network | 0.074 | 0.484 | 0.324 |
| Total | 0.521 | 1.241 | 1.080 |

## Cause

The synthesised netlist has no clock tree, no port or repair buffers and no wire capacitance. The routed
clock tree holds 23 buffers for 112 registers, of which the three ahead of the gates switch at the full
192 MHz, and the stock clkbuf_16 took 0.42 mW alone. The 64 output buffers (buf_6, sized up by setup
repair on the late control lines) and 91 buf_2 of port and repair buffering take most of the rest.

## Fix

The flow builds its tree from clkbuf_8 and smaller, which saves 0.16 mW at the same latency. The power
bench's post script no longer reads a synthesised netlist of its own. It takes the logic through the stock
flow up to the clock tree (about one CPU-minute), estimates wires from placement and applies the same recorded
activity, so the power row sees the clock tree, the port and repair buffers and the gates. That gives
1.057 mW for the logic at tt and 1.65 mW in all with the 0.596 mW of the analog blocks, over the 1.6 mW limit,
and the row stayed open. The clock gates later came to drive their registers directly, which brought
the logic to 0.737 mW (see the note on the logic power held by its clock distribution).
