# Logic power held by its clock distribution

## What failed

The power row missed at 1.65 mW against 1.6 mW at tt, with 0.596 mW in the analog blocks and 1.057 mW in the
logic as the power bench's post script estimates it (the stock flow up to the clock tree, with the activity of
eight recorded conversions).

## What drew the power

Per-instance power at tt showed that the clock tree, not the registers, set the logic's power. The stock tree
builder put a root and two levels of clkbuf_8 ahead of the clock gates and another H-tree of clkbuf_8 behind each
gate, 23 buffers in all, which took 0.278 mW. The three root buffers alone took 0.105 mW at the full 192 MHz,
and the three buffers behind the bit-pointer gate took 0.055 mW to clock eight registers. The gated registers
took 0.303 mW. The bit pointer was clocked on 9 of 12 edges, and the 42 rising-edge switch registers on all three
edges that any of them used. The outputs paid for the late clock as well, since setup repair answered the long
insertion delay with buf_6 port buffers and split loads.

## What changed

Each clock gate now drives its own registers without a tree behind it, and the tree is built on the ungated
clock alone (-clk_nets clk, clkbuf_4, no dummy loads). The gate cell is chosen in the RTL by the size of its
group and by whether it drives ports. The groups were split by the edges that their registers need, as the
table lists.

| Gate | Registers | Edges (rise ending) | Cell |
|---|---|---|---|
| gate_high | sel[7:4] | P0 to P4 | dlclkp_1 |
| gate_low | sel[3:0] | P4 to P8 | dlclkp_1 |
| gate_decision | decision, last | P8 | dlclkp_1 |
| gate_sample | cin, wr1, wr2, hold1, hold2 | P8, P10 | dlclkp_4 |
| gate_code | code, valid, settled | P9, P10 | dlclkp_4 |
| gate_write | wr | P10, P11 | dlclkp_4 |
| gate_read | rd, pre, nrst_rise, rd1, rd2 | P10, P11 | dlclkp_4 |
| gate_conv | conv2, conv3, delay | P11 | dlclkp_2 |
| gate_lfsr | lfsr | P11 in trim mode | dlclkp_4 |
| gate_fall | en, zrst, nrst_fall, rs1, rs2 | P0, P8, P10, P11 (fall) | dlclkp_2 |

Three failures were met on the way.

1. The first split kept the port registers' updates unconditional behind their gates. At the first clock edge of
   a bench, before the reset synchroniser has been cleared, the gated clocks carry an unknown edge, and wr then
   went low for a moment. The logic bench counted that as a conversion and failed 41 checks. Every register that drives a port
   again updates only on an explicit phase match, which an unknown phase never meets.
2. A gate on the reset synchroniser itself saved 10 uW but put the gate delay into park, which then missed its
   budget. The synchroniser stays on the ungated clock.
3. With the earlier falling-edge clock, the half-period path from the phase counter to the falling-edge
   registers missed by 0.036 ns at the slow corner, through the full phase decode. Those registers now tell
   their four edges apart by three phase bits, and the path has 0.7 ns to spare.

Every control line now leaves 0.1 to 0.4 ns earlier at ss than before, so the co-simulation delays of the logic
subcircuit and the SDC budgets were set again from the routed logic (`make logic-delays`). The flow is not
repeatable to better than about 0.1 ns on a line when its budgets change, so the table keeps, at ss, the later
of the routed arrival with its 0.03 ns and the budget with which that routing was made.

## Figures

The table compares the logic before and after at tt, with the flow's timing at its two corners.

| Figure | Before | After |
|---|---|---|
| Logic, power bench (placed with its clock tree), mW | 1.057 | 0.737 |
| Registers, mW | 0.371 | 0.270 |
| Clock buffers, mW | 0.278 | 0.081 |
| Clock gates, mW | 0.047 | 0.104 |
| Port, repair and hold buffers, mW | 0.164 | 0.127 |
| Other logic, mW | 0.197 | 0.155 |
| Total of the power row, mW | 1.65 | 1.333 |
| Routed logic (routed_logic_mw), mW | 1.077 | 0.774 |
| Setup slack, slow corner, ns | +0.004 | +0.017 |
| Hold slack, fast corner, ns | +0.105 | +0.216 |
| Routing violations | 0 | 0 |

The channel at tt with the new co-simulation delays gives 0.43 LSB rms of code error (function_tt),
1.98 ns of bit settling margin, 0.137 ns between the last residue write and cin opening, and 0.454 ns from the
writes and cin being open to the node reset starting to close. The power row is met with 0.27 mW to spare. The stretch row (1.1 mW) stays out of reach of the logic alone.
