# Welcs

Welcs is a hard-macro receive converter for one subarray of a 3-D ultrasound probe ASIC on SKY130. It sums four
transducer channels as charge on one differential node, digitizes the sum at 16 MS/s with an 8-bit charge-sharing
SAR, and shapes the SAR's quantization and comparator noise with a second-order error-feedback loop built around a
current-conveyor charge amplifier. The loop filter H_EF = -z^-1 + z^-2 places the noise notch at fs/6 = 2.67 MHz,
in the middle of the 2.0 to 3.33 MHz band, where the specification asks for 58 dB SNR at -6 dBFS.

```
 in_p/n[3:0] --> sampler ----------+                           +--> code[7:0], valid
   dsel        (4 ch x 3 cells)    |                           |
                                   +--> node_p/n --> comparator --> logic
 vrefp/vrefn --> CDAC (8 bits) ----+       |  ^     |              |  (switch controls
                   ^  polarity latches <------------+              |   to every block)
                                           v  |                    |
                             charge amp <--+  +-- residue memory   |
 ibias --> bias --> (conveyor, CMFB) ----------> a1 x2, a2 x3      |
 trim[2:0] -------> trim legs                                      |
 clk, rst_n, dsel, tmode --------------------------------------------+
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). The design review's findings and their cover are in
[doc/design_review.rst](doc/design_review.rst), and each design failure met so far has a note in doc/notes/.

## Results

The figures below come from one `signoff run signoff/welcs.toml` (the CI run) on the schematic, with the limits of
the specification and the project's own rows. Nothing is extracted or modelled yet. "Worst" is the worst value over
the corners tt, ss_cold, ss_hot and ff_hot, or over the mismatch samples. Rows that are not met, and parts that are
not built, are listed in signoff/pending.

The table lists every row of the specification that has a bench, then the project's own rows.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, code error | at most 2.0 LSB rms | 0.36 | tt | met |
| function_corners, code error | at most 2.0 LSB rms | 1.03 | ff_hot | met |
| function_mismatch, code error | at most 2.0 LSB rms | 0.91 | tt, sample 2 of 4 | met |
| comparator_decision | at most 2.0 ns | 1.32 | ss_cold | met |
| gain_corners, charge gain at best code | -1.04 to -0.96 | -0.967 | ss_cold | met |
| gain_mismatch | -1.04 to -0.96 | -0.940 (and -1.047) | tt, samples 8 and 4 of 12 | missed |
| loop_noise, .noise estimate | at most 200 uV | 305 | ff_hot | missed |
| cmfb_stability, phase margin | at least 45 deg | 95.8 | ff_hot | met |
| startup, block bench | at most 2.0 us | 2.07 | tt | missed |
| power | at most 1.6 mW | analog part 0.60 mW, logic not estimated yet | tt | not measured |
| logic_reset, unknown outputs | 0 | 0 | RTL | met |
| bit_settling, margin to the next comparator edge | at least 0 ns | 1.04 | ss_cold | met |
| node_order_writes, writes open before cin | at least 0 ns | 0.137 | tt | met |
| node_order_reset, cin open before the node reset closes | at least 0 ns | 0.323 | ff_hot | met |
| shaping_z1, weight of the residue of n-1 | -1.12 to -0.88 | -0.798 (and -1.127) | ss_cold (and ff_hot) | missed |
| shaping_z2, weight of the residue of n-2 | 0.88 to 1.12 | 0.789 (and 1.126) | ss_cold (and ff_hot) | missed |
| comparator_offset, sigma at the node | at most 1.6 mV | 1.18 | tt, sample 2 of 2 | met |
| sar_static_code, static bit loop | at most 1.0 LSB | 1.1 | ss_cold, ss_hot | missed |
| tmode_bit, trim-mode bit in the code | 0 errors | 0 | every corner | met |
| tmode_code | at most 1.5 LSB | 1.2 | every corner | met |
| cdac_precharge_gap | at least 0 ns | 0.49 | ff_hot | met |
| ron_memcell, ron_cdac, ron_reset | 4.0, 1.5, 3.0 kOhm | 3.06, 1.42, 2.31 | ss_cold | met |
| carryover | at most 1 % | 0.83 | ff_hot | met |
| conveyor_headroom | at least 50 mV | -138 | ff_hot | missed |

The channel converts with 0.36 LSB rms of code error at tt and at most 1.03 LSB rms over the corners and the
four mismatch samples. The residue weights that the shaping bench fits on transistors are -1.070 and +1.071 at tt,
so the loop applies NTF = 1 - z^-1 + z^-2. They follow the first-cut conveyor's charge gain at the bench's fixed
trim code, which leaves ss_cold (-0.80) and ff_hot (-1.13) outside the trim range. The rows still missed belong to
the first-cut folded conveyor (noise, headroom, start-up at tt, gain in two mismatch samples) and to the CDAC's
full scale against the memory cells at the slow corners. A conveyor without folding has been drawn and run on its
block benches (doc/notes/conveyor-rework/), but it is not yet in the channel, because its rows are not closed and
its charge-gain bench does not fit the CI budget. SNR, trim and model rows are not built. signoff/pending gives the
reason for every open row, and doc/notes/ the design failures met so far. Two CI runs of this table gave the same figures
and took 29.8 and 32.1 minutes on 8 cores, 203 and 218 CPU-minutes with the unit tests, which is over the
200 CPU-minutes that CI may take (doc/notes/ci-run-time.md).

## Use

The project needs these tools on the machine: ngspice 45 with d_cosim, xschem, Icarus Verilog, Verilator 5,
Yosys with its slang front end, the stock OpenROAD flow under $FLOW_HOME with OpenROAD and OpenSTA, Magic and
netgen (which `signoff` runs itself), the SKY130 kit under $PDK_ROOT (sky130A), and `signoff`, the project's
sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that every check that failed is on the pending list.

Two commands do all the set-up on a fresh machine (they install the Debian packages that the scripts import):

| Command | What it does |
|---|---|
| `make channel` | builds the netlists and the logic, runs the whole channel at the typical corner and prints its codes and figures |
| `make test` | builds everything from source (netlists, logic, model, layout), runs the unit tests, the logic testbench and the model's self-check, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make test` is what CI runs. Its run time is tabled in doc/notes/ci-run-time.md. Longer records are make targets
whose results are committed under benches/records/, failures too.

| Target | Record |
|---|---|
| `make channel-reference` | the channel at tt with reltol 1e-4, against the bench's options |
| `make channel-long` | the channel at tt over 32 conversions |
| `make channel-startup` | the channel at tt from zero supply |
| `make channel-overload` | the channel at ss_hot with a tone at 1.25 times full scale |
| `make crossed` | each block's short benches at the crossed corners of benches/crossed.toml |
| `make gain-drift` | the charge gain at every trim code over 0, 27 and 85 C at tt and ss |
| `make trim-drift` | the gain at the code picked at 27 C and 1.8 V, at the temperature and supply extremes |
| `make model-records` | the trim task at every corner with and without trim mode, and the overload bursts |

`make logic-flow` takes the logic through the stock OpenROAD flow, and `make layout` draws the charge amplifier
core in Magic; both run inside the sign-off too.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | the SPICE levels above the leaves, and the logic's co-simulation wrapper |
| rtl/ | the logic in SystemVerilog, and its make fragment |
| flow/ | the logic's OpenROAD flow script, its settings and SDC |
| layout/ | the Magic script of the charge amplifier core |
| model/ | the real-number channel model, its test station with the trim task, and their make fragment |
| benches/ | ngspice testbenches, the model and agreement benches, the logic bench, and the recorded long runs |
| meas/ | measurement scripts that turn bench output into figures |
| signoff/ | the sign-off configurations, the copies of the locked limits, and the pending list |
| tests/ | unit tests, logic and model testbenches, planted faults and their cases |
| doc/ | datasheet, design review, design notes and the plots with their generators |
