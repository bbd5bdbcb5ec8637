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

RESULTS_TABLE

RESULTS_TEXT

## Use

The project needs these tools on the machine: ngspice 45 with d_cosim, xschem, Icarus Verilog, the SKY130 kit
under $PDK_ROOT (sky130A), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` means signed off. `SIGNOFF OPEN` means that every check that failed is on the pending list.

Two commands do all the set-up on a fresh machine (they install the Debian packages that the scripts import):

| Command | What it does |
|---|---|
| `make channel` | builds the netlists and the logic, runs the whole channel at the typical corner and prints its codes and figures |
| `make test` | builds everything from source, runs the unit tests and the logic testbench, then `signoff run signoff/welcs.toml` on the whole configuration, and prints signoff/pending |

`make test` is what CI runs. Its run time is tabled in doc/notes/ci-run-time.md. Longer records are make targets
whose results are committed under benches/records/: `make channel-reference` (the channel at reltol 1e-4 against
the bench's options), `make channel-long` (32 conversions at tt) and `make crossed` (each block's short benches at
the crossed corners of benches/crossed.toml).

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
