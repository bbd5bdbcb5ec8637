# CI run time

CI runs `make test`: the netlists and the logic from source, the unit tests and the logic testbench, then
`signoff run signoff/welcs.toml`, which runs the channel's corners and mismatch samples side by side with the
other benches. It must stay within 200 CPU-minutes, so that it takes about 30 minutes on 8 cores and stays
within its 120-minute limit on 2.

## 1 Measured run

The table gives the time of each bench in the clean-clone run of commit a4e5476 on 8 cores (`bash .ci/run` with
an empty HOME), taken from each run folder as the time between its command file and its last output. Each
ngspice run holds one thread and at most eight ran at once, so these times stand for CPU time. The whole run took
22.3 minutes and 142.9 CPU-minutes by `/usr/bin/time`, builds, unit tests and both configurations included. The
CI run of commit 0553f12 is given beside it, measured then from the processes every 20 s.

| Bench | Runs | CPU-minutes, a4e5476 | CPU-minutes, 0553f12 |
|---|---|---|---|
| channel | 4 corners, 4 samples | 56.5 | 123.6 |
| chargegain | 4 corners of 8 codes, 12 samples of a bisection, on the channel's node | 30.8 | 18.9 (node replica) |
| shaping | 4 corners | 18.3 | 40.9 |
| chargegain on the drawn core (welcs_chargeamp) | 4 corners, bisection, on the channel's node | 8.4 | 7.8 (node replica) |
| agreement | tt | 5.9 | 12.6 |
| logic_flow | the flow and its timing | 4.6 | 9.8 |
| model | 4 corners | 3.4 | 8.1 |
| sar_static | 4 corners | 3.0 | 12.5 |
| comparator | 4 corners, 2 samples | 2.6 | 5.8 |
| power | tt, the logic placed in its post script | 2.3 | 4.6 |
| startup | 4 corners | 1.9 | 5.9 |
| switch_ron, cdac_timing, lfnoise, cmfb_loop, logic bench and reset, faults, DRC, LVS, unit tests | | under 10 | under 8 |
| Whole CI run (shell) | | 142.9 (22.3 minutes on 8 cores) | 274.5 (43.7 minutes) |

The benches whose circuit did not change took about half the time they took in the run of commit 0553f12 (the
channel at tt 10.0 against 21.3 CPU-minutes), so most of the difference is the machine's speed and load, as in
the earlier comparison below, and CPU-minutes from different runs compare only roughly. The chargegain bench
now carries the twelve memory cells (1,728 unit MIMs, each with two inner nodes), the CDAC and the comparator on
its node, and a run at tt over the eight codes took 4.0 CPU-minutes, about twice its time on the replica.

Between the runs of commits 286c1ff and 0553f12, the mismatch samples and the drawn core came to bisect the trim
code, the comparator's corner runs skipped the trip-point bisection, the start-up bench moved to Gear integration
at 0.5 ns, and the model fault came to run at tt alone, which saved about 60 CPU-minutes outside the
whole-channel benches. In that run the channel bench took 30 to 37 % more CPU time a run than in the run before
with the same number of time points, while the shaping and agreement benches took the same time. A 0.35 us run
of the old and of the new tt deck side by side took 246 and 255 CPU-seconds, against 165 for the old one alone
that morning, so most of that rise was the machine's speed under load.

Tried without gain on a 0.35 us tt run of the channel deck: device bypass at reltol 1e-3 (173 against 165
CPU-seconds), Gear integration (over 300), and a Newton limit of 40 iterations a time point (slower). Device
evaluation takes about 80 % of every whole-channel run, and every accepted time point needs about 3.5
iterations.

A clean-clone run of commit d5022da, which adds the drawn core's four mismatch samples (core_gain_mismatch),
took 42.0 minutes and 293 CPU-minutes by `/usr/bin/time` (exit 0). Its benches took 1.8 to 1.9 times the CPU
time of the same benches in the run of commit a4e5476 (channel 102.4, chargegain 59.2, shaping 33.9 CPU-minutes),
so the machine was that much slower that day. The drawn core's chargegain took 38.7 CPU-minutes, of which about
23 were the four mismatch samples; on the machine of the run of commit a4e5476 they would take about 12, and the
whole run about 155. The clean-clone run of commit d83ebba, with the same benches, took 41.1 minutes and 279
CPU-minutes on the same machine (exit 0).

The clean-clone run of commit 5e0bed4 (`bash .ci/run` with an empty HOME, shared/ beside the clone, exit 0) took
24.2 minutes and 155.6 CPU-minutes by `/usr/bin/time`. Its benches took about the times of the run of commit
a4e5476 (channel 57.9, chargegain 30.4, shaping 16.9 CPU-minutes, from the run folders as above), so the machine
was as fast as that day's. The drawn core's chargegain took 21.2 CPU-minutes for its five corners (the crossing
ss_cold_lowrc now among them) and four mismatch samples. The clean-clone run of commit 8e1cdf3 (documents,
records and the static bench's read load after 5e0bed4) gave the same figures and verdicts in 29.8 minutes and
194.9 CPU-minutes; its benches took 1.2 to 1.3 times those of the run before (channel 70.4, chargegain 36.8,
shaping 22.9 CPU-minutes).

## 2 Typical-corner costs

One run of each long bench at tt alone, on one thread, took the times below. The chargegain rows on the
channel's node and the records of the design of commit a4e5476 were run on the faster machine of that CI run,
the others earlier on a slower one.

| Run | Record | CPU-minutes |
|---|---|---|
| channel bench | 20 conversions after the hold-off | 16.8 |
| shaping bench | 8 conversions after the hold-off | 8.6 |
| agreement | 12 conversions and the model | 9.1 |
| logic_flow | synthesis to routing and timing | 6.7 to 7.9 |
| chargegain on the drawn core's extraction, channel node | bisection, 3 codes | 2.1 |
| power bench | 8 conversions and the placed logic | 4.1 |
| chargegain on the schematic, channel node | 8 trim codes | 4.0 |
| model | block runs and the model | 1.6 |
| startup block bench | 2.5 us at 0.1 ns steps | 2.5 |
| channel reference, reltol 1e-4 (make channel-reference, design of commit a4e5476) | 20 conversions | 20.2 |
| channel, 32 conversions (make channel-long, design of commit a4e5476) | 32 conversions | 14.1 |
| channel from zero supply (make channel-startup, design of commit a4e5476) | 20 conversions | 9.6 |

## 3 State

The runs of commits 5e0bed4 and 8e1cdf3 stayed within the 200 CPU-minutes and 30 minutes that CI may take (155.6
and 194.9 CPU-minutes), the slower by 3 %, and on a 2-core machine they would take about 78 and 98 minutes
against the 120 allowed. The margin depends on the machine: the runs of
commits d5022da and a684294, on a machine 1.8 to 1.9 times slower, took 293 and 339 CPU-minutes, which would be
about 147 and 170 minutes on 2 cores of that machine. The whole-channel transients (channel, shaping, agreement
and power) take 82 of the 156 CPU-minutes. The channel is about 1,030 BSIM4 devices (memory cells 312, CDAC 95
in its bit cells and drivers, residue memory 240, conveyor 172), and device evaluation takes about 80 % of its
time. The residue memory's interlocked drivers and the memory cells' own drivers are the next place to save
devices, and the drawn core's extraction would about double the cost of every bench that holds it.
