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

The figures below come from one `signoff run signoff/welcs.toml` (the CI run), with the limits of the
specification and the project's own rows. Nothing is extracted or modelled yet, so every figure is from the
schematic, with each leaf simulated from its xschem netlist. "Worst" is the worst value over the corners tt,
ss_cold, ss_hot and ff_hot, or over the mismatch samples. Rows that are not met, and parts that are not built,
are listed in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, code error | at most 2.0 LSB rms | 0.99 | tt | met |
| function_corners, code error | at most 2.0 LSB rms | 1.15 | ss_hot | met |
| function_mismatch, code error | at most 2.0 LSB rms | 9.50 | tt, sample 4 of 4 | missed |
| comparator_decision | at most 2.0 ns | 0.68 | ss_cold | met |
| gain_corners, charge gain at best code | -1.04 to -0.96 | -0.967 | ss_cold | met |
| gain_mismatch | -1.04 to -0.96 | -0.940 (and -1.047) | tt, samples 8 and 4 of 12 | missed |
| loop_noise, .noise estimate | at most 200 uV | 305 | ff_hot | missed |
| cmfb_stability, phase margin | at least 45 deg | 95.8 | ff_hot | met |
| startup | at most 2.0 us | not settled in the 1.27 us run | every corner | missed |
| power | at most 1.6 mW | analog part 0.51 mW, logic not estimated yet | tt | not measured |
| bit_settling, margin to the next comparator edge | at least 0 ns | 1.36 | ss_cold | met |
| shaping_z1, fitted weight of e(n-1) | -1.12 to -0.88 | see below | every corner | missed |
| shaping_z2, fitted weight of e(n-2) | 0.88 to 1.12 | see below | every corner | missed |
| sar_static_code, static bit loop | at most 1.0 LSB | 1.7 | ss_cold, ss_hot | missed |
| tmode_bit, trim-mode bit in the code | 0 errors | 0 | every corner | met |
| carryover | at most 1 % | 0.83 | ff_hot | met |
| conveyor_headroom | at least 50 mV | -138 | ff_hot | missed |
| logic_reset, unknown outputs | 0 | 0 | RTL | met |

The channel converts with 0.93 to 1.15 LSB rms of code error at the four corners, but the fit of the code error
to the node residues gives weights of -1.5 to -16 for e(n-1) and +1.8 to +21 for e(n-2), where the design
needs -1 and +1. A probe run at tt shows the residue pairs written, read and reset in the designed order, and
the code error follows the designed shaping with a correlation of 0.84, so other errors in the code enter
the fit. Until they are separated, noise shaping on transistors is not shown. SNR, trim and model rows are
not built. signoff/pending gives the reason for every open row, and doc/notes/ the design
failures met so far. The CI run of this table took about 70 minutes on 8 cores, because one channel run takes
about 30 minutes.

## Use

The project needs these tools on the machine: ngspice 45 with d_cosim, xschem, Icarus Verilog, the SKY130 kit
under $PDK_ROOT (sky130A), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` means signed off. `SIGNOFF OPEN` means that every check that failed is on the pending list.

Two commands do all the set-up on a fresh machine (they install the Debian packages that the scripts import):

| Command | What it does |
|---|---|
| `make channel` | builds the netlists and the logic, runs the whole channel at the typical corner and prints its codes and figures |
| `make test` | builds everything from source, runs the unit tests and the logic testbench, then `signoff run signoff/welcs.toml` on the whole configuration, and prints signoff/pending |

`make test` is what CI runs. One channel run takes about 30 minutes, and signoff runs the channel's corners and
mismatch samples side by side, so a whole run takes about 70 minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | the SPICE levels above the leaves, and the logic's co-simulation wrapper |
| rtl/ | the logic in SystemVerilog, and its make fragment |
| benches/ | ngspice testbenches |
| meas/ | measurement scripts that turn bench output into figures |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | unit tests, logic testbenches, planted faults and their cases |
| doc/ | datasheet, design review and design notes |
