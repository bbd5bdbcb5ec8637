# CI run time

CI runs `make test`: the netlists and the logic from source, the unit tests and the logic testbench, then
`signoff run signoff/welcs.toml`, which runs the channel's corners and mismatch samples side by side with the
other benches. It must stay within 200 CPU-minutes, so that it takes about 30 minutes on 8 cores and stays
within its 120-minute limit on 2.

## 1 Measured run

The table gives the CPU time of each bench in one whole CI run of commit 286c1ff on 8 cores, read from the
processes every 20 s (short runs are undercounted by up to 20 s each). The whole run took 47.6 minutes and
283.9 CPU-minutes by the shell's own count, builds, unit tests and both configurations included.

| Bench | Runs | CPU-minutes |
|---|---|---|
| channel | 4 corners, 4 samples | 92.9 |
| shaping | 4 corners | 39.3 |
| chargegain | 4 corners, 12 samples | 24.9 |
| chargegain on the drawn core (welcs_chargeamp) | 4 corners | 22.8 |
| faults | comparator at ss_cold, logic bench, model at 4 corners, core LVS | 13.0 |
| agreement | tt | 12.3 |
| startup | 4 corners, 0.1 ns steps | 11.8 |
| sar_static | 4 corners | 11.4 |
| comparator | ss_cold, 2 samples at tt and the project row at every corner | 10.3 |
| logic_flow | the flow and its timing | 6.1 |
| model | 4 corners | 5.8 |
| power | tt, the logic placed in its post script | 4.7 |
| switch_ron, cdac_timing, lfnoise, cmfb_loop, logic bench and reset, DRC, LVS | | under 6 |
| Whole CI run | | 283.9 (47.6 minutes on 8 cores) |

The CI run of commit 0c2d716, the same but for the start-up bench's 0.5 ns steps, took 254.7 CPU-minutes and
40.0 minutes, so runs of the same work differ by about 10 % with the load and the order of the benches. An
earlier run of commit 493a76f, before the model, the flow, the logic bench and the drawn core, took 203
CPU-minutes and 29.8 minutes.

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

The run is 84 CPU-minutes and 18 minutes over its budget. The whole-channel transients (channel, shaping,
agreement and power) take 149 CPU-minutes. The channel is about 1,000 BSIM4 devices (memory cells 312, CDAC
268, residue memory 240, conveyor 140), and device evaluation takes about 80 % of its time. The residue
memory's interlocked drivers and the memory cells' own drivers are the next place to save devices, and the
drawn core's extraction doubles the cost of every bench that holds it, which the channel configuration will
meet once the core is simulated there.
