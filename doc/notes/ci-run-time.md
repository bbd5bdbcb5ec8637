# CI run time

CI runs `make test`: the netlists and the logic from source, the unit tests and the logic testbench, then
`signoff run signoff/welcs.toml`, which runs the channel's corners and mismatch samples side by side with the
other benches. It must stay within 200 CPU-minutes, so that it takes about 30 minutes on 8 cores and stays
within its 120-minute limit on 2.

## 1 Measured run

The table gives the CPU time of each bench in one whole CI run of commit 0553f12 on 8 cores, read from the
processes every 20 s (short runs are undercounted by up to 20 s each). The whole run took 43.7 minutes and
274.5 CPU-minutes by the shell's own count, builds, unit tests and both configurations included. The CI run of
commit 286c1ff, before the changes below, took 47.6 minutes and 283.9 CPU-minutes, and is given beside it.

| Bench | Runs | CPU-minutes, 0553f12 | CPU-minutes, 286c1ff |
|---|---|---|---|
| channel | 4 corners, 4 samples | 123.6 | 92.9 |
| shaping | 4 corners | 40.9 | 39.3 |
| chargegain | 4 corners of 8 codes, 12 samples of a bisection | 18.9 | 24.9 |
| agreement | tt | 12.6 | 12.3 |
| sar_static | 4 corners | 12.5 | 11.4 |
| logic_flow | the flow and its timing | 9.8 | 6.1 |
| model | 4 corners | 8.1 | 5.8 |
| chargegain on the drawn core (welcs_chargeamp) | 4 corners, bisection | 7.8 | 22.8 |
| startup | 4 corners, Gear at 0.5 ns | 5.9 | 11.8 |
| comparator | 4 corners without the trip-point bisection, 2 samples without the decision run | 5.8 | 10.3 |
| power | tt, the logic placed in its post script | 4.6 | 4.7 |
| faults | comparator at ss_cold, logic bench, model at tt, core LVS | 2.5 | 13.0 |
| switch_ron, cdac_timing, lfnoise, cmfb_loop, logic bench and reset, DRC, LVS, unit tests | | under 5 | under 6 |
| Whole CI run (shell) | | 274.5 (43.7 minutes on 8 cores) | 283.9 (47.6 minutes) |

The changes saved about 60 CPU-minutes outside the whole-channel benches: the mismatch samples and the drawn
core bisect the trim code (three or four runs in place of eight), the comparator's corner runs skip the
trip-point bisection that only its samples need, the start-up bench runs Gear integration at 0.5 ns in place of
the trapezoidal rule at 0.1 ns, and the model fault runs at tt alone on its own row. But the channel bench took
30 to 37 % more CPU time a run (21.3 against 16.5 CPU-minutes at tt, 10.7 against 7.8 a sample) with the same
number of time points (31,539 against 31,456 at tt), while the shaping and agreement benches, which hold the same
circuit, took the same time as before. The circuit gained 32 unit devices (the split trim legs) and the logic's
co-simulation delays changed. A 0.35 us run of the old and of the new tt deck side by side on the same machine
took 246 and 255 CPU-seconds, against 165 for the old one alone that morning, so most of the rise is the
machine's speed under load and not the circuit, but the cause was not pinned down. Runs of the same work thus
differ by up to a third with the load, and CPU-minutes from different runs compare only roughly.

Tried without gain on a 0.35 us tt run of the channel deck: device bypass at reltol 1e-3 (173 against 165
CPU-seconds), Gear integration (over 300), and a Newton limit of 40 iterations a time point (slower). Device
evaluation takes about 80 % of every whole-channel run, and every accepted time point needs about 3.5
iterations.

## 2 Typical-corner costs

One run of each long bench at tt alone, on one thread, took the times below.

| Run | Record | CPU-minutes |
|---|---|---|
| channel bench | 20 conversions after the hold-off | 16.8 |
| shaping bench | 8 conversions after the hold-off | 8.6 |
| agreement | 12 conversions and the model | 9.1 |
| logic_flow | synthesis to routing and timing | 6.7 to 7.9 |
| chargegain on the drawn core's extraction | 8 trim codes | 4.1 |
| power bench | 8 conversions and the placed logic | 4.1 |
| chargegain on the schematic | 8 trim codes | 1.8 to 2.3 |
| model | block runs and the model | 1.6 |
| startup block bench | 2.5 us at 0.1 ns steps | 2.5 |
| channel reference, reltol 1e-4 (make channel-reference) | 20 conversions | 43.1 |
| channel, 32 conversions (make channel-long) | 32 conversions | 31.6 |
| channel from zero supply (make channel-startup) | 20 conversions | 14.4 |

## 3 Open

The run is about 75 CPU-minutes and 14 minutes over its budget, and on a 2-core machine it would take about
137 minutes against the 120 that CI may take there. The whole-channel transients (channel, shaping, agreement
and power) take 182 of the 274.5 CPU-minutes. The channel is about 1,030 BSIM4 devices (memory cells 312, CDAC
95 in its bit cells and drivers, residue memory 240, conveyor 172), and device evaluation takes about 80 % of its
time. The residue memory's interlocked drivers and the memory cells' own drivers are the next place to save
devices, and the drawn core's extraction would double the cost of every bench that holds it.
