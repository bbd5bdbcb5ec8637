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

None in the flow, and logic_setup is not met. The flow keeps the clock tree from being padded to the gated
groups (-no_insertion_delay, 0.3 to 0.6 ns better on the falling-edge group) and uses clkbuf_8 and smaller
(0.05 ns better than clkbuf_16). Leaving the ports unbuffered gained only 0.1 to 0.2 ns at the clock-tree
stage and was not kept. The remaining options lie in the logic and the channel: the lines of the bit loop
(sel, en) driven from registers that their gate clocks without a tree, registers that reset low in place of
dfstp, and the co-simulation's delays taken from the routed logic so that the channel shows what the blocks
actually tolerate.
