# Run time of the charge-amplifier benches

The charge-amplifier benches were timed at the typical corner, one thread, under the sign-off options (HSPICE
compatibility mode, trap with KLU set in the decks). The table lists the measured times.

| Bench | Simulated | CPU time at tt |
|---|---|---|
| chargegain | 8 trim codes, 333 ns each | 28 min (18 min at ss_hot) |
| lfnoise | two .noise sweeps | 0.7 min |
| cmfb_loop | four AC sweeps | 0.2 min |
| startup | 2.5 us from zero charge | 1.1 min |

chargegain misses its aim of about 1.5 CPU-minutes by a factor of 20. Newton's method takes about 20
iterations a time point on the redrawn conveyor, against 3 on an unregulated first draft of the same circuit,
and the compatibility mode and gear integration each added to it (see the note on the operating point). Its
12 mismatch samples would take about 6 CPU-hours, so the mismatch row was not run.
