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

The figures below come from the CI run of commit 5e0bed4 (`make test` in a clean clone), which runs `signoff
run` on signoff/welcs.toml and signoff/welcs_chargeamp.toml. Transistor rows were simulated on the schematic
netlists, except the drawn core's own rows, which ran on its extraction. The charge-gain rows load the charge
amplifier with the channel's own conversion node. Model rows come from the real-number model with parameters
from block simulations at the same corner. "Worst" is over the corners tt, ss_cold, ss_hot and ff_hot (and
ss_cold_lowrc for the drawn core), or over the mismatch samples. The datasheet (section 5) gives every row with
its margin, and signoff/pending gives the reason for every row that is missed.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, code error | at most 2.0 LSB rms | 0.53 | tt | schematic | met |
| function_corners, code error | at most 2.0 LSB rms | 0.89 | ff_hot | schematic | met |
| function_mismatch, code error | at most 2.0 LSB rms | 0.84 | tt, sample 3 of 4 | schematic | met |
| gain_corners, charge gain at the best code | -1.04 to -0.96 | -0.968 | ss_cold | schematic | met |
| gain_mismatch | -1.04 to -0.96 | -0.978 | tt, sample 9 of 12 | schematic | met |
| loop_noise, .noise estimate | at most 200 uV | 310 | ff_hot | schematic | missed |
| cmfb_stability, phase margin | at least 45 deg | 95.4 | ff_hot | schematic | met |
| startup, block bench | at most 2.0 us | 0.39 | ss_cold | schematic | met |
| comparator_decision | at most 2.0 ns | 1.33 | ss_cold | schematic | met |
| snr | at least 58 dB | 56.43 (and 57.61) | ff_hot (and tt) | model | missed |
| trim_model, gain at the picked code | -1.08 to -0.92 | -0.895 | ff_hot | model | missed |
| trim_confirmed | -1.08 to -0.92 | -0.895 | ff_hot | schematic | missed |
| model_agreement | at most 1.0 LSB rms | 0.35 | tt | model and schematic | met |
| power | at most 1.6 mW | 1.45 | tt | schematic and OpenSTA | met |
| logic_bench, failures / checked | 0 / at least 1000 | 0 / 1190 | RTL | RTL | met |
| logic_reset, unknown outputs | 0 | 0 | RTL | RTL | met |
| logic_route, logic_setup, logic_hold | 0, at least 0 ns, at least 0 ns | 0, 0.017, 0.216 | slow and fast Liberty | routed | met |
| core_gain, drawn core | -1.04 to -0.96 | -0.966 | ss_cold_lowrc | extracted | met |
| core_carryover, drawn core (project row) | at most 1 % | 0.97 | ss_cold | extracted | met |
| core_gain_mismatch, drawn core, samples 1 to 4 (project row) | -1.04 to -0.96 | -0.978 | tt, sample 4 of 4 | extracted | met |

The stretch rows are missed: snr_stretch (56.43 against 60 dB) and power_stretch (1.45 against 1.1 mW).

The channel converts on transistors at every corner and in the mismatch run with at most 0.89 LSB rms of code
error, the model agrees with the transistor codes within 0.35 LSB rms, the logic is routed with no violation and
no negative slack, and the power is 1.45 mW. The drawn charge-amplifier core meets its rows at every corner, at
the crossing ss_cold_lowrc and in its four mismatch samples, so signoff/welcs_chargeamp.toml ends in SIGNOFF
PASS. Its residue capacitors are 8.0 um squares, large against the 55 fF of wiring that each output carries,
and the schematic carries that wiring, so that the drawn core stays within its trim range at the crossed corners
(doc/notes/core-crossed-trim-range.md). The rows still missed belong to the first-cut folded conveyor (noise,
headroom, the shaping weights at a fixed code at ss_cold, and through its noise the model's trim pick at ff_hot
and the SNR at tt and ff_hot) and to the memory cells' full scale against the CDAC at the slow corners
(sar_static_code). The channel configuration still simulates the schematic leaves of the charge amplifier. The
drawn core's twelve-sample mismatch run (`make core-mismatch`, extracted, tt) misses in sample 9, where the gain
falls in the drawn core's coarse step from code 3 to code 4, and its carry-over reads 1.09 % at the crossing
ff_cold (`make crossed-core`). The conveyor without folding has been drawn and run on its block benches
(doc/notes/conveyor-rework/) but is not in the channel. The clean-clone run of commit 5e0bed4 took 155.6 CPU-minutes
and 24.2 minutes on 8 cores, and that of commit 8e1cdf3, with the same figures, 194.9 CPU-minutes and 29.8
minutes on a slower moment of the machine: within the 200 CPU-minutes and 30 minutes that CI may take, by 3 % in
the slower run. Runs on a machine 1.8 to 1.9 times slower took up to 339 CPU-minutes (doc/notes/ci-run-time.md).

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
| `make crossed-core` | the drawn core's charge gain and carry-over at the same crossings, extracted |
| `make gain-drift` | the charge gain at every trim code over 0, 27 and 85 C at tt and ss |
| `make trim-drift` | the gain at the code picked at 27 C and 1.8 V, at the temperature and supply extremes |
| `make model-records` | the trim task at every corner with and without trim mode, and the overload bursts |
| `make core-mismatch` | the drawn core's charge gain in twelve fixed-seed mismatch samples at tt, extracted |

`make logic-flow` takes the logic through the stock OpenROAD flow, `make logic-delays` lists the routed delay of
every control line at tt, ss and ff for the co-simulation table, and `make layout` draws the charge amplifier
core in Magic; the flow and the layout run inside the sign-off too.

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
