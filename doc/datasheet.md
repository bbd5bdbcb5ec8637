# Welcs receive converter datasheet

## 1 Description

Welcs is a hard-macro receive converter on SKY130 for one subarray of a 3-D ultrasound probe. Four transducer
channels are sampled onto delay-line memory cells, summed as charge on one differential conversion node, and
digitized at 16 MS/s by an 8-bit charge-sharing SAR. After the last bit a current-conveyor charge amplifier takes
the residue charge off the node and writes it onto residue memory capacitors, which return it to the node one and
two conversions later with weights -1 and +1 of the specification's charge gain. Quantization and comparator noise
then see NTF = 1 - z^-1 + z^-2, whose notch at fs/6 = 2.67 MHz lies in the 2.0 to 3.33 MHz band.

The summed input is the mean of the four channels' differential inputs, each taken at its own delay of 0, 1 or
2 sample periods. The code is offset binary, so that summed input = (code - 127.5) x 6.25 mV.

## 2 Ports

The macro has the ports below. Analog levels are differential about vcm.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| in_p0..3, in_n0..3 | analog input | channel inputs, 0.9 V common mode, 1.6 Vpp differential full scale |
| vcm | analog input | 0.9 V, node reset, conveyor input level, CMFB reference |
| vrefp, vrefn | analog input | 1.35 V and 0.45 V CDAC references |
| ibias | analog input | 10 uA into the bias generator |
| clk | input | 192 MHz, 50 % duty |
| rst_n | input | reset, active low, asynchronous assert and synchronous release |
| dsel0_0..dsel3_1 | input, static | delay of each channel in sample periods (3 acts as 2) |
| trim0..2 | input, static | charge-gain trim code |
| tmode | input, static | trim mode, in which an LFSR bit replaces the last decision |
| code0..7 | output | conversion result |
| valid | output | high for one clock period when a new code is out |

## 3 Operation

A conversion takes twelve periods of clk, P0 to P11 (62.5 ns). The table lists what each block does in each
phase. "Rise" and "fall" name the clock edges that start and split a phase.

| Phase | Sampler | Node and CDAC | Comparator | Charge amplifier |
|---|---|---|---|---|
| P0 | sample instant at the rise; the cells selected by dsel join the node | residue pairs a1(n-1) and a2(n-2), the latter reversed, join the node | reset | output at vcm |
| P1 to P8 | hold | bit k: the decision sets the polarity latch of capacitor k, which joins the node at once | evaluates in the high half | output at vcm |
| P9, P10 | hold | every capacitor stays on the node | reset | node to conveyor input, output into a1(n) and a2(n) |
| P11 | read cells released; the next write cell tracks its channel | capacitors leave the node and precharge; node at vcm in the high half | reset | write switches and then the input switch open at the rise, output to vcm from the fall |

The control lines below run from the logic to the blocks. Each enters its block through that block's own
drivers. Switches that share a plate inside one block are interlocked there, so that one closes only after the
other's gate has opened. Pairs in different blocks are kept apart by half a clock period.

| Line | High |
|---|---|
| wr (memory cell) | P11 rise to P0 rise, for the cell that samples in this conversion; every cell in reset |
| rd (memory cell) | P0 rise to P11 rise, for the cell of each channel that its delay selects |
| pre | P11 rise to P0 rise, and in reset |
| nrst | P11 rise to P11 fall, and in reset |
| en (comparator) | P0 fall to P8 fall |
| sel7 .. sel0 | one bit a phase, P1 to P8, rise to rise |
| cin | P9 rise to P11 rise |
| zrst, cmfb | P11 fall to P8 fall, and in reset |
| park | in reset |
| wr1, wr2 | P9 rise to P11 rise, for the residue pairs written in this conversion |
| rd1, rd2 | P0 rise to P11 rise, for the pairs read in this conversion |
| rs1, rs2 | from the P11 fall after a pair is read or discarded, to the P8 fall before its next write |

code and valid change at the P10 rise, ten clock periods after the sample instant of that code. When a code is 0
or 255 the residue pairs written in that conversion are discarded. They are not read, and they stay at vcm until
their next write, so an overload leaves no stored residue behind. The transfer itself still runs.

After rst_n rises, the logic passes two clock edges through its reset synchronizer, runs one P11, and starts the
first conversion. valid stays low for the first four conversions.

## 4 Blocks

The blocks are listed below with the file that holds each.

| Block | Source | Content |
|---|---|---|
| welcs_memcell | xschem/welcs_memcell.sch | two capacitors of 72 unit MIM cells (190 fF at tt), write and read lvt transmission gates, interlock |
| welcs_sampler | spice/welcs_sampler.spice | four channels of three memory cells |
| welcs_cdac | xschem/welcs_cdac.sch, welcs_cdac_bit.sch, welcs_cdac_lsb.sch | floating capacitors of 64, 32, 16, 8, 4, 2, 1 and 1 unit MIM cells (2.645 fF each at tt), a bit slice each with its polarity latch, precharge and node switches, plate dummies on bits 3 to 0, node reset, trim-mode multiplexer |
| welcs_comparator | xschem/welcs_comparator.sch | StrongARM with an NMOS input pair of four 10/0.5 units a side, clock gate, skewed return-to-zero outputs to the CDAC, and a NOR latch that holds the last decision for the logic (dh) |
| welcs_conveyor | xschem/welcs_conveyor.sch | folded class-AB current conveyor, cascoded output mirrors, three binary trim legs, input and output switches |
| welcs_cmfb | xschem/welcs_cmfb.sch | switched-capacitor CMFB on the conveyor outputs |
| welcs_resmem | xschem/welcs_resmem.sch | two a1 and three a2 pairs of 133 fF with write, read and reset switches |
| welcs_bias | xschem/welcs_bias.sch | cascode bias generator from ibias |
| welcs_chargeamp | spice/welcs_chargeamp.spice, layout/welcs_chargeamp.tcl | conveyor, CMFB and residue memory, drawn in Magic as the charge amplifier core |
| welcs_logic | rtl/welcs_logic.sv, flow/ | phase sequencer, bit pointer, pointers, code register, LFSR, placed and routed on sky130_fd_sc_hd |
| welcs_channel | spice/welcs_channel.spice | the macro top |

## 5 Performance

Every figure in this section comes from the clean-clone CI run of commit 5e0bed4 (`make test`, which runs `signoff
run` on signoff/welcs.toml and signoff/welcs_chargeamp.toml), unless another run is named. Rows on transistors
were simulated on the schematic netlists, except core_gain, core_carryover and core_gain_mismatch, which were
simulated on the drawn core's extraction. The channel configuration does not simulate the drawn core yet
(section 9). The charge-gain rows load the charge amplifier with the channel's own conversion node (the sampler,
CDAC and comparator instances in their transfer states). Model rows come from the real-number model with
parameters from block simulations at the same corner.

The table lists every row of the specification and of the project with its worst value over the corners tt,
ss_cold, ss_hot and ff_hot (and ss_cold_lowrc, slow and cold at 1.7 V with the passives at their low corner, for
the drawn core), or over the mismatch samples, and its margin to the limit (negative where missed).

| Row | Limit | Worst | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt, code error | at most 2.0 LSB rms | 0.53 | tt | 1.47 | schematic | met |
| function_corners, code error | at most 2.0 LSB rms | 0.89 | ff_hot | 1.11 | schematic | met |
| function_mismatch, code error | at most 2.0 LSB rms | 0.84 | tt, sample 3 of 4 | 1.16 | schematic | met |
| gain_corners, charge gain at the best code | -1.04 to -0.96 | -0.968 | ss_cold | 0.008 | schematic | met |
| gain_mismatch | -1.04 to -0.96 | -0.978 | tt, sample 9 of 12 | 0.018 | schematic | met |
| loop_noise, .noise estimate | at most 200 uV | 310 | ff_hot | -110 | schematic | missed |
| cmfb_stability, phase margin | at least 45 deg | 95.4 | ff_hot | 50.4 | schematic | met |
| startup, block bench | at most 2.0 us | 0.39 | ss_cold | 1.61 | schematic | met |
| comparator_decision | at most 2.0 ns | 1.33 | ss_cold | 0.67 | schematic | met |
| snr | at least 58 dB | 56.43 (and 57.61) | ff_hot (and tt) | -1.57 | model | missed |
| snr_stretch | at least 60 dB | 56.43 | ff_hot | -3.57 | model | missed (stretch) |
| trim_model, gain at the picked code | -1.08 to -0.92 | -0.895 | ff_hot | -0.025 | model | missed |
| trim_confirmed | -1.08 to -0.92 | -0.895 | ff_hot | -0.025 | schematic | missed |
| model_agreement | at most 1.0 LSB rms | 0.35 | tt | 0.65 | model and schematic | met |
| power | at most 1.6 mW | 1.45 | tt | 0.15 | schematic and OpenSTA | met |
| power_stretch | at most 1.1 mW | 1.45 | tt | -0.35 | schematic and OpenSTA | missed (stretch) |
| logic_bench, failures | 0 | 0 | RTL | 0 | RTL | met |
| logic_bench_checks | at least 1000 | 1190 | RTL | 190 | RTL | met |
| logic_reset, unknown outputs | 0 | 0 | RTL | 0 | RTL | met |
| logic_route, violations | 0 | 0 | routed | 0 | routed | met |
| logic_setup | at least 0 ns | 0.017 | slow, ss_100C_1v60 | 0.017 | routed | met |
| logic_hold | at least 0 ns | 0.216 | fast, ff_n40C_1v95 | 0.216 | routed | met |
| core_gain, drawn core | -1.04 to -0.96 | -0.966 | ss_cold_lowrc | 0.006 | extracted | met |
| core_carryover, drawn core | at most 1 % | 0.97 | ss_cold | 0.03 | extracted | met |
| core_gain_mismatch, drawn core, samples 1 to 4 | -1.04 to -0.96 | -0.978 | tt, sample 4 of 4 | 0.018 | extracted | met |
| bit_settling | at least 0 ns | 0.45 | ss_cold | 0.45 | schematic | met |
| node_order_writes | at least 0.13 ns | 0.207 | ff_hot | 0.077 | schematic | met |
| paired_skew, write lines against cin | at most 0.13 ns | 0.120 | slow, ss_100C_1v60 | 0.010 | routed | met |
| node_order_reset | at least 0 ns | 0.234 | ff_hot | 0.234 | schematic | met |
| shaping_z1 | -1.12 to -0.88 | -0.795 | ss_cold | -0.085 | schematic | missed |
| shaping_z2 | 0.88 to 1.12 | 0.816 | ss_cold | -0.064 | schematic | missed |
| comparator_held | 0 | 0 | every corner | 0 | schematic | met |
| comparator_offset, sigma at the node | at most 1.6 mV | 1.17 | tt, sample 1 of 2 | 0.43 | schematic | met |
| sar_static_code | at most 1.0 LSB | 1.1 | ss_cold, ss_hot | -0.1 | schematic | missed |
| tmode_bit | 0 | 0 | every corner | 0 | schematic | met |
| tmode_code | at most 1.5 LSB | 1.2 | every corner | 0.3 | schematic | met |
| cdac_precharge_gap | at least 0 ns | 0.49 | ff_hot | 0.49 | schematic | met |
| ron_memcell | at most 4.0 kOhm | 3.06 | ss_cold | 0.94 | schematic | met |
| ron_cdac | at most 1.5 kOhm | 1.38 | ss_cold | 0.12 | schematic | met |
| ron_reset | at most 3.0 kOhm | 2.31 | ss_cold | 0.69 | schematic | met |
| carryover | at most 1 % | 0.64 | ss_cold | 0.36 | schematic | met |
| conveyor_headroom | at least 50 mV | -183 | ff_hot | -233 | schematic | missed |
| trim_model_tt, gain at the picked code | -1.08 to -0.92 | -0.945 | tt | 0.025 | model | met |

Every missed row is on signoff/pending with its reason. The misses on transistors belong to the first-cut
folded conveyor (noise, headroom, the shaping weights at the bench's fixed trim code 4 at ss_cold) and to the
memory cells' full scale against the CDAC at the slow corners. The model's misses follow from the same
conveyor's loop noise. The planted fault in the charge amplifier (an output mirror of 16 units in place of 24)
now counts: trim_model_tt holds without it and fails with it. The loop-noise figures are integrated over the whole 13.02 ns that z floats, from an
operating point that converges without ngspice's transient fallback (doc/notes/lfnoise-operating-point.md),
which raised them against earlier runs.

The figure below shows the 20 codes of the typical-corner channel run against the ideal summed input, and the
error of each. It was made by doc/plots/plot_channel.py from that run's channel.txt.

![Channel codes at tt](plots/channel_tt.png)

## 6 Charge gain and trim

The charge gain at each trim code, from the chargegain bench of the CI run of commit 5e0bed4 (schematic, on the
channel's own conversion node, with the drawn core's output and plate wiring as estimates), is listed below.
Codes 3 and 4 straddle -1 at tt and ff_hot, halfway along the trim range.

| Corner | Code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Best code |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.836 | -0.879 | -0.924 | -0.971 | -1.020 | -1.072 | -1.127 | -1.184 | 4 |
| ss_cold | -0.663 | -0.705 | -0.750 | -0.798 | -0.851 | -0.907 | -0.968 | -1.034 | 6 |
| ss_hot | -0.772 | -0.810 | -0.850 | -0.891 | -0.934 | -0.979 | -1.025 | -1.074 | 5 |
| ff_hot | -0.875 | -0.915 | -0.956 | -0.998 | -1.041 | -1.086 | -1.132 | -1.180 | 3 |

The untrimmed gain (code 4) thus spreads from about -0.85 (ss_cold) to -1.04 (ff_hot). On the schematic the steps
are 4.2 to 6.8 %, against the 3.5 % of the specification, and on the drawn core they are uneven, because the trim
bits do not weigh 1 : 2 : 4 in gain there: the step from code 3 to code 4 is 7.4 to 14.9 % in the drawn core's
mismatch samples, against 2.2 to 7.8 % for the other steps run.

The residue capacitors are 8.0 um squares (133 fF), large against the 55 fF of wiring on each drawn output and
16 fF on each plate, which the schematic carries as estimates, so that the schematic predicts the drawn core and
the drawn core stays within its trim range at the crossed corners (doc/notes/core-crossed-trim-range.md).

On the drawn core's extraction at tt the mismatch run (`make core-mismatch`, benches/records/core_mismatch.txt,
twelve fixed-seed samples, on the design of commit 5e0bed4) gives best gains of -0.969 to -1.036 in eleven
samples, and samples 1 to 4, which CI runs as core_gain_mismatch, meet. Sample 9 misses at -0.955 (code 3),
because its -1 falls in the drawn core's coarse step from code 3 (-0.955) to code 4 (-1.047). Each conveyor
output still integrates its static imbalance and the common-mode charge of the transfer over the whole write,
which the CMFB does not hold (doc/notes/chargeamp-output-drift.md); the larger capacitors move the outputs less
under it.

The figure below was made by doc/plots/plot_gain.py from the chargegain logs of that CI run at each corner
(schematic).

![Charge gain against trim code](plots/gain_codes.png)

The trim task runs on the model at each corner in trim mode with zero input, captures 1,048,576 conversions a
code, filters them to 2.0 to 3.33 MHz and keeps the code of least in-band power. Its picks in the CI run of
commit 5e0bed4 (model) are given below.

| Corner | Picked code | Gain at the pick | SNR at the pick, dB |
|---|---|---|---|
| tt | 2 | -0.945 | 57.61 |
| ss_cold | 5 | -0.940 | 59.59 |
| ss_hot | 3 | -0.922 | 58.95 |
| ff_hot | 0 | -0.895 | 56.43 |

`make model-records` (benches/records/model_trim.txt, on the design of commit 5e0bed4) records the picks with and
without trim mode. Without trim mode the loop idles in tones, and the least in-band power always falls on code 0,
far from -1. In trim mode the white quantization error alone would put the least in-band power at a gain of
-0.961, and the first-cut conveyor's loop-filter noise, which enters as the square of the gain, moves it to about
-0.94 or below. With the gain now higher at each code, the picks meet trim_model at tt, ss_cold and ss_hot, but at
ff_hot the pick is code 0, the bottom of the trim range, at -0.895: there the least in-band power lies at a gain
nearer zero than the trim range reaches (doc/notes/model-trim-corners.md).

The same target runs the model at each corner's pick through a -6 dBFS tone with a 64-conversion burst at +2 or
+6 dBFS. The codes return within 0.5 LSB of their error before the burst in 0 conversions at every corner
(benches/records/model_overload.txt, model, made on the design of commit 5e0bed4).

The gain drifts with temperature and supply at a fixed code (schematic records on the design of commit 5e0bed4).
`make gain-drift` gives 1.2 % over 0 to 85 C at tt and 5.7 % at ss (benches/records/gain_drift.txt), and
`make trim-drift` gives up to -13.6 % at ss, 1.7 V and 0 C for the code picked at 27 C and 1.8 V
(benches/records/trim_drift.txt), so a code picked once does not hold over the supply range with this conveyor.

## 7 Noise

The model bench estimates each noise source at each corner from block simulations on the schematic (.noise
estimates are labelled as such, because ngspice has no periodic noise analysis). The figures are from the CI
run of commit 5e0bed4. The table gives them referred to the input and integrated over 2.0 to 3.33 MHz at tt,
taking the per-conversion terms as white and flat in band (a sixth of their power), and the shaped ones through
the model.

| Source | In band at tt, uV rms | Basis |
|---|---|---|
| Quantization, 8 bits, shaped | 191 | LSB 6.25 mV through NTF = 1 - z^-1 + z^-2 |
| Loop filter (.noise estimate) | 334 | model bench, 0.130 LSB rms a conversion; 404 uV at ff_hot and 237 uV at ss_cold |
| Sampler kT/C | 40 | 0.0155 LSB rms a conversion |
| CDAC precharge kT/C | 35 | 0.0136 LSB rms a conversion |
| Node reset and residue writes | 23 | 0.0058 and 0.0068 LSB rms a conversion |
| Comparator (.noise estimate), shaped | 66 | 0.29 mV rms at the node, 1.1 % of its power in band |
| Root sum of squares | 394 | |
| Model | 372 | SNR of 57.61 dB at -6 dBFS, each term shaped as the loop shapes it |

The loop filter dominates. The first-cut folded conveyor's folding sources and mirror inputs reach its output
directly (doc/notes/chargeamp-folding-loss.md), so loop_noise misses at every corner and the SNR falls below
58 dB at tt and ff_hot. The loop noise is integrated over the 13.02 ns that z floats (P8 fall to P11 rise), and its
.noise runs start from an operating point that converges without the transient fallback.

The output spectrum of the model at tt at the picked code, Hann window, 65,536 conversions, is shown below.
It was made by doc/plots/plot_spectrum.py from the codes.txt of that CI run at tt (model).

![Model spectrum at tt](plots/model_spectrum_tt.png)

## 8 Power

The power bench measures the analog supply over four conversions of the whole channel at -6 dBFS (schematic),
and places the logic with its clock tree through the stock flow for an OpenSTA estimate with the recorded
activity of its own testbench, ports loaded with 20 fF. The charge amplifier's share comes from the chargegain
bench's supply current. Figures are at tt from the CI run of commit 5e0bed4 (schematic and OpenSTA).

| Part | Power, mW |
|---|---|
| Charge amplifier with its bias (chargegain, 305 uA) | 0.55 |
| Other analog blocks (sampler drivers, CDAC, comparator) | 0.16 |
| Analog total (power bench) | 0.712 |
| Logic, registers | 0.270 |
| Logic, clock network | 0.189 |
| Logic, other gates and port buffers | 0.277 |
| Logic total (OpenSTA, placed) | 0.737 |
| Total | 1.449 |

Each clock gate drives its own registers with no tree behind it, and the tree is built on the ungated clock
alone, which took the logic from 1.057 to 0.737 mW (doc/notes/logic-power-clock-gates.md). The logic still takes
about three times the 0.25 mW of the plan's budget, so power_stretch (1.1 mW) is missed. The flow's routed
netlist gives 0.774 mW with the same activity (logic_flow bench).

## 9 Charge amplifier core and area

The charge amplifier core (conveyor, CMFB, trim legs and residue memory) is drawn by layout/welcs_chargeamp.tcl
with the kit's device generators: interdigitated output-mirror and trim-leg rows with dummies at their ends,
halves mirrored about one axis with every differential net seeing the same neighbours on both halves, and a tap
ring around each group. signoff/welcs_chargeamp.toml checks it with Magic's and KLayout's DRC (no errors), LVS
(35 ports match) and the chargegain bench on its capacitance extraction, on the channel's own conversion node,
which bisects the trim code, at the four locked corners and at the crossing ss_cold_lowrc (slow and cold at
1.7 V, passives at their low corner). Its figures from the CI run of commit 5e0bed4 (extracted), in which that
configuration ended in SIGNOFF PASS, are below. It also runs core_gain_mismatch, the same bench in four
fixed-seed mismatch samples at tt (section 6).

| Corner | Best code | Gain at the best code | Other codes run | Carry-over | Read of two zero residues | Supply |
|---|---|---|---|---|---|---|
| tt | 3 | -0.975 | -0.943 (2), -1.057 (4) | 0.04 % | 0.010 fC | 362 uA |
| ss_cold | 6 | -0.990 | -0.891 (4), -1.054 (7) | 0.97 % | 0.005 fC | 387 uA |
| ss_hot | 6 | -0.997 | -0.925 (4), -1.044 (7) | 0.91 % | 0.001 fC | 351 uA |
| ff_hot | 5 | -0.998 | -0.963 (4), -1.038 (6) | 0.22 % | 0.014 fC | 324 uA |
| ss_cold_lowrc | 6 | -0.966 | -0.867 (4), -1.038 (7) | 0.28 % | 0.005 fC | 387 uA |

Each conveyor output carries about 55 fF of wiring (doc/notes/core-output-parasitics.md), and each residue plate
16 fF; the schematic now carries both as estimates. The conveyor's inner nodes carry 96 to 214 fF, against the
few fF that the schematic estimates. The best codes lie at 3 to 6, core_gain holds at ss_cold_lowrc by 0.006 and
core_carryover at ss_cold by 0.03 %. At the nine crossings of `make crossed-core` (benches/records/crossed_core.md,
extracted, on the design of commit 5e0bed4) the gain at the best code lies within -0.966 to -1.017, and the
carry-over reads 1.09 % at ff_cold, over the row's 1 % (crossed_core_carryover on signoff/pending). The
carry-over that the bench reads is mostly what the transfer leaves on the node, which the bench's node reset dumps
into the next read, and twice the read offset (doc/notes/chargeamp-real-node-transfer.md). An earlier layout read
12 to 23 % of carry-over and a gain near -1 at every corner, but both figures came from read offsets of 0.4 fC
that its asymmetric wiring put on every read (doc/notes/core-carryover.md). The channel configuration still
simulates the schematic leaves, because an extracted core in every whole-channel bench does not fit the CI budget,
so the rows that the specification judges on extracted transistors are met on the schematic only. The residue
capacitors are grounded, so the residue path returns common-mode charge: the model bench puts its common-mode
gain at 0.76 (ss_cold) to 1.81 (ff_hot), a third above the figures of the 6.88 um capacitors (design review
R14); the floating capacitors of the conveyor without folding remove it.

The areas are listed below. The core's comes from the layout, the logic's from the flow, and the rest is an
estimate that says so.

| Part | Area | Source |
|---|---|---|
| Charge amplifier core | 0.110 mm2 (110,308 um2, 7.43 pF of wiring) | drawn, from signoff, CI run of commit 5e0bed4 |
| Logic | 90 x 90 um, 0.0081 mm2 | placed and routed |
| Memory cells, CDAC, comparator, bias | about 0.02 mm2 | estimate from the capacitor units (12 x 144 and 255 x 2 units of 1 um with 1 um spacing) and the devices |

The drawn core is 18 times the 0.006 mm2 of the plan's area budget. Its wiring channels and one ring per device
group take most of it. The picture below was made by doc/plots/plot_layout.py from the core's GDS in the CI run
of commit 5e0bed4.

![Charge amplifier core layout](plots/chargeamp_layout.png)

## 10 Logic implementation

The logic runs through the stock OpenROAD flow on sky130_fd_sc_hd at 192 MHz on a 90 x 90 um die (flow/), with a
clock tree of clkbuf_4 on the ungated clock alone. Each clock gate (dlclkp, sized in the RTL by its group)
drives its registers directly. The SDC holds each group of control lines to the delay with which the channel
co-simulates it at the slow corner, and loads every port with 20 fF. In the logic_flow bench of the CI run of
commit 5e0bed4, the routed logic has no routing violation, 0.017 ns of setup slack at ss_100C_1v60 and 0.216 ns
of hold slack at ff_n40C_1v95, both with a 5 % derate. OpenSTA on that routed netlist (`make logic-delays`)
puts the lines at the blocks 2.3 to 3.2 ns after their edge at the slow corner, 1.1 to 1.5 ns at tt and 0.8 to
1.0 ns at ff_hot (the logic subcircuit's table). The residue write lines and cin, which open in that order at
the P11 rise through the blocks' own drivers, are skewed by at most 0.120 ns (slow corner, derate on their data
paths), within the 0.13 ns that node_order_writes asks of the channel (doc/notes/logic-paired-skew.md).
