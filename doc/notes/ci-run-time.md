# CI run time

CI runs `make test`: the netlists and the logic from source, the unit tests and the logic testbench, then
`signoff run signoff/welcs.toml`, which runs the channel's corners and mismatch samples side by side with the
other benches. It must stay within 200 CPU-minutes, so that it takes about 30 minutes on 8 cores and stays
within its 120-minute limit on 2.

## 1 Measured run

The table gives the CPU time of each bench in one whole CI run on 8 cores, read from the simulator processes
every 20 s (short runs are undercounted by up to 20 s each). The channel's four corners took 17.3 to 18.2
CPU-minutes each and its mismatch samples 8.2 to 8.6, because a sample stops after the eight codes that its
row needs.

| Bench | Runs | CPU-minutes |
|---|---|---|
| channel | 4 corners, 4 samples | 103.2 |
| shaping | 4 corners | 35.6 |
| chargegain | 4 corners, 12 samples | 30.5 |
| sar_static | 4 corners | 8.6 |
| power | tt | 3.7 |
| comparator | ss_cold, 2 samples at tt | 3.6 |
| startup | 4 corners | 2.9 |
| switch_ron | 4 corners | 2.1 |
| cdac_timing | 4 corners | 0.9 |
| comparator fault | ss_cold | 0.9 |
| lfnoise, cmfb_loop, logic_reset | 4 corners each | under 1 |
| Whole CI run, unit tests and builds included | | 203 (29.8 minutes on 8 cores) |
| A second whole CI run of the same sources, same figures | | 218 (32.1 minutes on 8 cores) |

## 2 Typical-corner costs

One run of each long bench at tt alone, on one thread, took the times below.

| Run | Record | CPU-minutes |
|---|---|---|
| channel bench | 20 conversions after the hold-off | 16.8 |
| shaping bench | 8 conversions after the hold-off | 8.6 |
| power bench | 8 conversions | 3.6 |
| chargegain | 8 trim codes | 1.8 |
| startup block bench | 2.5 us | 1.2 |
| channel reference, reltol 1e-4 (make channel-reference) | 20 conversions | 43.1 |
| channel, 32 conversions (make channel-long) | 32 conversions | 31.6 |

## 3 Open

The run is over the 200 CPU-minute limit by 3 to 18 CPU-minutes, and its wall time on 8 cores moves with the
order in which the benches are started (the shaping bench started last in the second run). The channel is about 1,000 BSIM4 devices (memory cells 312, CDAC
268, residue memory 240, conveyor 140), and device evaluation takes about 80 % of its time. The residue memory's
interlocked drivers and the memory cells' own drivers are the next place to save devices, and the conveyor
without folding must not raise the channel's cost when it replaces the first cut.
