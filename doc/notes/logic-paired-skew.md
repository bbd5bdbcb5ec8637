# Routed skew of the write lines against cin

## Design

At the P11 rise the residue write switches (wr1, wr2) must open before the conveyor's input switch (cin). The
logic launches all six lines from registers behind one clock gate (gate_sample) on the same edge, and the
channel simulates them with one delay, so the order comes from the drivers inside the blocks. The channel bench
measures that gap as node_order_writes (0.137 ns at tt after the clock-gate change). The routed logic adds
its own skew between the six ports, which the gap must cover.

## What failed

The first skew figure took the write lines on their latest path with the late derate (1.05) and cin on its
earliest path with the early derate (0.95), whole paths, clock included. At the slow corner it gave 0.225 ns,
more than the gap. Half of it came from the clock network, about 1.0 ns of it common to all six registers up
to the gated clock net, where the two derates cannot both apply.

## Fix

The skew is taken with the derate on the data paths only, since the six registers share one gated clock net.
It is 0.120 ns at the slow corner and 0.037 ns at the fast corner (logic_flow bench, write_cin_skew_ns, routed).
The row paired_skew bounds it at 0.13 ns, and node_order_writes now asks the channel for a gap of at least
0.13 ns, so that the routed skew can never reverse the order. The margins are small at the slow corner
(0.01 ns), and a wider gap needs one more inverter pair in the conveyor's cin driver.

Two OpenSTA details met on the way: with_output_to_variable runs its body in a frame of its own, so a body
that reads a procedure's variables must be built as a list first, and report_checks given both -to and
-fall_to for one port reports the worse of the two edges, not the falling one.

The first CI run with the new row failed. paired_skew had no corners key, so signoff ran the logic_flow bench
once per corner, and four flows in the one build/flow folder removed each other's files. The row now names the
typical corner with the reason that the locked logic rows give, and the flow runs once.
