# CI run time

CI runs `make test`: the netlists and the logic from source, the unit tests and the logic testbench, then
`signoff run signoff/welcs.toml`, which runs the channel's corners and mismatch samples side by side with the
other benches. It must stay within 200 CPU-minutes, so that it takes about 30 minutes on 8 cores and stays
within its 120-minute limit on 2.

## 1 Measured run

The table gives the CPU time of each bench in one whole CI run of commit 0c2d716 on 8 cores, read from the
processes every 20 s (short runs are undercounted by up to 20 s each). The whole run took 40.0 minutes and
254.7 CPU-minutes by the shell's own count, builds, unit tests and both configurations included.

| Bench | Runs | CPU-minutes |
|---|---|---|
| channel | 4 corners, 4 samples | 100.3 |
| shaping | 4 corners | 33.2 |
| chargegain | 4 corners, 12 samples | 26.5 |
| chargegain on the drawn core (welcs_chargeamp) | 4 corners | 19.1 |
| agreement | tt | 10.3 |
| comparator | ss_cold, 2 samples at tt and the project row at every corner | 8.6 |
| sar_static | 4 corners | 8.3 |
| faults | comparator at ss_cold, logic bench, model at 4 corners | 6.8 |
| logic_flow | the flow and its timing | 5.1 |
| model | 4 corners | 5.0 |
| power | tt, the logic placed in its post script | 3.3 |
| startup | 4 corners | 3.1 |
| switch_ron, cdac_timing, lfnoise, cmfb_loop, logic bench and reset, DRC, LVS | | under 3 |
| Whole CI run | | 254.7 (40.0 minutes on 8 cores) |

An earlier run of commit 493a76f, before the model, the flow, the logic bench and the drawn core, took 203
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
| startup block bench | 2.5 us | 1.2 |
| channel reference, reltol 1e-4 (make channel-reference) | 20 conversions | 43.1 |
| channel, 32 conversions (make channel-long) | 32 conversions | 31.6 |
| channel from zero supply (make channel-startup) | 20 conversions | 14.4 |

## 3 Open

The run is 55 CPU-minutes and 10 minutes over its budget. The whole-channel transients (channel, shaping,
agreement and power) take 147 CPU-minutes. The channel is about 1,000 BSIM4 devices (memory cells 312, CDAC
268, residue memory 240, conveyor 140), and device evaluation takes about 80 % of its time. The residue
memory's interlocked drivers and the memory cells' own drivers are the next place to save devices, and the
drawn core's extraction doubles the cost of every bench that holds it, which the channel configuration will
meet once the core is simulated there.
