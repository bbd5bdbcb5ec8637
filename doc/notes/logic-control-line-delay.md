# Control lines late at the slow corner

## What failed

After routing, with extracted parasitics, the ss_100C_1v60 Liberty and a 5 % late derate, every output of the
logic except park misses the 1.8 ns that the SDC allows between a clock edge and the control line that it
launches. The routed logic keeps 0 routing violations, +0.58 ns on its register paths, +0.33 ns on the
release of the reset, +0.78 ns on the comparator inputs and +0.11 ns of hold at ff_n40C_1v95, so the outputs
alone set logic_setup at -1.32 ns.

The table gives the least setup slack of each group of outputs at the slow corner.

| Outputs | Registers | Slack, ns |
|---|---|---|
| nrst (rising-edge half) | dfstp behind the clk_seq gate, then the AND | -1.32 |
| pre, wr[11:0] | dfstp behind the clk_seq gate | -1.08 to -1.24 |
| rs1, rs2, zrst, cmfb (zrst and cmfb are one register) | dfstp behind the inverted clock and the clk_fall gate | -1.09 to -1.19 |
| rd, rd1, rd2, wr1, wr2, cin, en, code, valid | dfrtp behind their gates | -0.69 to -0.81 |
| sel, tbit | dfrtp behind the clk_sel and clk_lfsr gates | -0.57 to -0.66 |
| park | reset synchroniser, ungated | -0.14 |

sel[3] reaches its port 2.42 ns after the rising edge. The clock takes 0.53 ns through two clkbuf_8 to the
gate, 0.31 ns through the dlclkp_1 and 0.49 ns through two more clkbuf_8 to the register, and the register and
its port buffer add 0.82 and 0.27 ns. A dfstp register takes 1.18 to 1.26 ns from clock to output at this
corner, and the falling-edge group adds the clock inverter.

## Cause

The channel's co-simulation (the logic subcircuit) delays each line by one clock gate and one register, so
its lines cross half supply about 1.75 ns after the edge, and the blocks' benches were run with that. The
routed logic adds the clock tree on both sides of every gate and a port buffer, and uses dfstp registers for
the lines that reset high. The bit-pointer note gives 0.42 ns of bit-settling margin at ss_cold with sel at
1.75 ns, which the 0.62 ns by which the routed sel arrives later would use up. The node reset also closes
3.1 ns after the P11 rise instead of about 2 ns, which shortens the reset that the ron_reset row allows for.

## Fix

The co-simulation now takes its delays from the routed logic (the logic subcircuit's table): for each group
of lines and each corner, the crossing time that OpenSTA gives on the routed netlist with extracted wires, at
ss with the 5 % late derate and 0.03 ns more. The SDC holds each group of outputs to exactly that delay at the
slow corner, so the flow's slack and the channel's simulation rest on the same numbers. With those delays the
channel meets its rows at every corner (bit_settling 0.73 ns at ss_cold, down from 1.04 ns), and the flow ends
at +0.004 ns of setup slack and +0.105 ns of hold. The lines now reach the blocks 2.4 to 3.2 ns after their
edge at ss, so the node reset lasts about 2.2 ns instead of the 2.6 ns that the ron_reset row assumes, and the
comparator enable rises 0.14 ns before the P1 rise. The flow keeps the clock tree from being padded to the gated
groups (-no_insertion_delay) and uses clkbuf_8 and smaller.

Since the clock gates drive their registers directly, every line leaves 0.1 to 0.4 ns earlier at ss, and the
table and the SDC budgets were set again from the routed logic in the same way.
