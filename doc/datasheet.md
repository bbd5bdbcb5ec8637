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
| welcs_resmem | xschem/welcs_resmem.sch | two a1 and three a2 pairs of 100 fF with write, read and reset switches |
| welcs_bias | xschem/welcs_bias.sch | cascode bias generator from ibias |
| welcs_chargeamp | spice/welcs_chargeamp.spice, layout/welcs_chargeamp.tcl | conveyor, CMFB and residue memory, drawn in Magic as the charge amplifier core |
| welcs_logic | rtl/welcs_logic.sv, flow/ | phase sequencer, bit pointer, pointers, code register, LFSR, placed and routed on sky130_fd_sc_hd |
| welcs_channel | spice/welcs_channel.spice | the macro top |

## 5 Performance

Every figure in this section comes from the clean-clone CI run of commit a4e5476 (`make test`, which runs `signoff
run` on signoff/welcs.toml and signoff/welcs_chargeamp.toml), unless another run is named. Rows on transistors
were simulated on the schematic netlists, except core_gain, core_carryover and core_gain_mismatch, which were
simulated on the drawn core's extraction. core_gain_mismatch was added after that run; its figure comes from `make
core-mismatch` (benches/records/core_mismatch.txt, extracted, on the design of commit a4e5476), whose first four
samples are the row's; the clean-clone run of commit d5022da gave the same four. The channel configuration does
not simulate the drawn core yet (section 9). The charge-gain rows load the charge amplifier with the channel's own
conversion node (the sampler, CDAC and comparator instances in their transfer states). Model rows come from the
real-number model with parameters from block simulations at the same corner.

The table lists every row of the specification and of the project with its worst value over the corners tt,
ss_cold, ss_hot and ff_hot, or over the mismatch samples, and its margin to the limit (negative where missed).

| Row | Limit | Worst | Where | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt, code error | at most 2.0 LSB rms | 0.37 | tt | 1.63 | schematic | met |
| function_corners, code error | at most 2.0 LSB rms | 1.05 | ff_hot | 0.95 | schematic | met |
| function_mismatch, code error | at most 2.0 LSB rms | 0.61 | tt, sample 4 of 4 | 1.39 | schematic | met |
| gain_corners, charge gain at the best code | -1.04 to -0.96 | -1.031 | ss_cold | 0.009 | schematic | met |
| gain_mismatch | -1.04 to -0.96 | -0.966 | tt, sample 8 of 12 | 0.006 | schematic | met |
| loop_noise, .noise estimate | at most 200 uV | 345 | ff_hot | -145 | schematic | missed |
| cmfb_stability, phase margin | at least 45 deg | 95.0 | ff_hot | 50.0 | schematic | met |
| startup, block bench | at most 2.0 us | 0.39 | ss_cold | 1.61 | schematic | met |
| comparator_decision | at most 2.0 ns | 1.33 | ss_cold | 0.67 | schematic | met |
| snr | at least 58 dB | 56.18 (and 57.68) | ff_hot (and tt) | -1.82 | model | missed |
| snr_stretch | at least 60 dB | 56.18 | ff_hot | -3.82 | model | missed (stretch) |
| trim_model, gain at the picked code | -1.08 to -0.92 | -0.900 (and -0.910, -0.910) | tt (and ss_cold, ff_hot) | -0.020 | model | missed |
| trim_confirmed | -1.08 to -0.92 | -0.900 (and -0.910, -0.910) | tt (and ss_cold, ff_hot) | -0.020 | schematic | missed |
| model_agreement | at most 1.0 LSB rms | 0.71 | tt | 0.29 | model and schematic | met |
| power | at most 1.6 mW | 1.45 | tt | 0.15 | schematic and OpenSTA | met |
| power_stretch | at most 1.1 mW | 1.45 | tt | -0.35 | schematic and OpenSTA | missed (stretch) |
| logic_bench, failures | 0 | 0 | RTL | 0 | RTL | met |
| logic_bench_checks | at least 1000 | 1190 | RTL | 190 | RTL | met |
| logic_reset, unknown outputs | 0 | 0 | RTL | 0 | RTL | met |
| logic_route, violations | 0 | 0 | routed | 0 | routed | met |
| logic_setup | at least 0 ns | 0.017 | slow, ss_100C_1v60 | 0.017 | routed | met |
| logic_hold | at least 0 ns | 0.216 | fast, ff_n40C_1v95 | 0.216 | routed | met |
| core_gain, drawn core | -1.04 to -0.96 | -0.974 | ss_cold | 0.014 | extracted | met |
| core_carryover, drawn core | at most 1 % | 0.75 | ss_hot | 0.25 | extracted | met |
| core_gain_mismatch, drawn core, samples 1 to 4 | -1.04 to -0.96 | -0.883 (and sample 3 not monotonic) | tt, sample 4 of 4 | -0.077 | extracted | missed |
| bit_settling | at least 0 ns | 0.75 | ss_cold | 0.75 | schematic | met |
| node_order_writes | at least 0.13 ns | 0.207 | ff_hot | 0.077 | schematic | met |
| paired_skew, write lines against cin | at most 0.13 ns | 0.120 | slow, ss_100C_1v60 | 0.010 | routed | met |
| node_order_reset | at least 0 ns | 0.234 | ff_hot | 0.234 | schematic | met |
| shaping_z1 | -1.12 to -0.88 | -0.797 | ss_cold | -0.083 | schematic | missed |
| shaping_z2 | 0.88 to 1.12 | 0.832 | ss_cold | -0.048 | schematic | missed |
| comparator_held | 0 | 0 | every corner | 0 | schematic | met |
| comparator_offset, sigma at the node | at most 1.6 mV | 1.17 | tt, sample 1 of 2 | 0.43 | schematic | met |
| sar_static_code | at most 1.0 LSB | 1.1 | ss_cold, ss_hot | -0.1 | schematic | missed |
| tmode_bit | 0 | 0 | every corner | 0 | schematic | met |
| tmode_code | at most 1.5 LSB | 1.2 | every corner | 0.3 | schematic | met |
| cdac_precharge_gap | at least 0 ns | 0.49 | ff_hot | 0.49 | schematic | met |
| ron_memcell | at most 4.0 kOhm | 3.06 | ss_cold | 0.94 | schematic | met |
| ron_cdac | at most 1.5 kOhm | 1.38 | ss_cold | 0.12 | schematic | met |
| ron_reset | at most 3.0 kOhm | 2.31 | ss_cold | 0.69 | schematic | met |
| carryover | at most 1 % | 0.48 | ss_cold | 0.52 | schematic | met |
| conveyor_headroom | at least 50 mV | -183 | ff_hot | -233 | schematic | missed |
| trim_model_tt, gain at the picked code | -1.08 to -0.92 | -0.900 | tt | -0.020 | model | missed |

Every missed row is on signoff/pending with its reason. The misses on transistors belong to the first-cut
folded conveyor (noise, headroom, the shaping weights at the bench's fixed trim code 4) and to the memory
cells' full scale against the CDAC at the slow corners. The model's misses follow from the same conveyor's
loop noise and trim steps. The loop-noise figures are integrated over the whole 13.02 ns that z floats, from an
operating point that converges without ngspice's transient fallback (doc/notes/lfnoise-operating-point.md),
which raised them against earlier runs.

The figure below shows the 20 codes of the typical-corner channel run against the ideal summed input, and the
error of each. It was made by doc/plots/plot_channel.py from that run's channel.txt.

![Channel codes at tt](plots/channel_tt.png)

## 6 Charge gain and trim

The charge gain at each trim code, from the chargegain bench of the CI run of commit a4e5476 (schematic, on the
channel's own conversion node), is listed below. Codes 3 and 4 straddle the untrimmed gain, halfway along the
trim range.

| Corner | Code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Best code |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.792 | -0.837 | -0.885 | -0.936 | -0.991 | -1.049 | -1.112 | -1.180 | 4 |
| ss_cold | -0.612 | -0.657 | -0.705 | -0.759 | -0.817 | -0.882 | -0.953 | -1.031 | 7 |
| ss_hot | -0.748 | -0.788 | -0.830 | -0.874 | -0.920 | -0.970 | -1.022 | -1.078 | 6 |
| ff_hot | -0.851 | -0.893 | -0.936 | -0.980 | -1.027 | -1.076 | -1.127 | -1.181 | 3 |

The untrimmed gain thus spreads from about -0.79 (ss_cold) to -1.00 (ff_hot). On the schematic the steps are
4.8 to 8.2 %, against the 3.5 % of the specification, and on the drawn core they are uneven, because the trim
bits do not weigh 1 : 2 : 4 in gain there.

On the drawn core's extraction at tt the mismatch run (`make core-mismatch`, benches/records/core_mismatch.txt,
twelve fixed-seed samples on the design of commit a4e5476) gives best gains of -0.988 to -1.027 in nine
samples. Sample 4 reaches only -0.883 at code 7, the top of the trim range, and in samples 3 and 5 the gain
does not grow with the code. Each conveyor output integrates its static imbalance over the whole write (about
-7 uA at z_n in sample 4, from a fixed-code run of that sample's extracted deck; over the twelve seeds the
schematic's operating points at tt put the differential part at the output mirrors' ratio error of about 3 % on
46 uA of quiescent current, and the common part mostly at the folding sources' shared references times the
mirror ratio) and common-mode charge that the followers' bias line brings into the transfer, and the CMFB holds
neither, because its control lines carry 97 and 85 fF of wiring in the drawn core's extraction (design of commit
a4e5476). The outputs then drift out of the output
cascodes' headroom. This is not mended yet: four attempts failed, three on copies of the extraction and one
drawn (doc/notes/chargeamp-output-drift.md), and core_gain_mismatch stays missed on signoff/pending.

![Charge gain against trim code](plots/gain_codes.png)

The trim task runs on the model at each corner in trim mode with zero input, captures 1,048,576 conversions a
code, filters them to 2.0 to 3.33 MHz and keeps the code of least in-band power. Its picks in the CI run of
commit a4e5476 (model) are given below.

| Corner | Picked code | Gain at the pick | SNR at the pick, dB |
|---|---|---|---|
| tt | 2 | -0.900 | 57.68 |
| ss_cold | 5 | -0.910 | 59.74 |
| ss_hot | 4 | -0.946 | 58.68 |
| ff_hot | 1 | -0.910 | 56.18 |

`make model-records` (benches/records/model_trim.txt) records the picks with and without trim mode. Without
trim mode the loop idles in tones, and the least in-band power always falls on code 0, far from -1. In trim
mode the white quantization error alone would put the least in-band power at a gain of -0.961, and the
first-cut conveyor's loop-filter noise, which enters as the square of the gain, moves it to about -0.94 or
below. Its steps of about 5 % then leave the pick just short of -0.92 at tt, ss_cold and ff_hot, where the
picked code and its neighbour differ by 1 to 6 % in power. At ss_hot the pick meets the row, but codes 3 and 4
differ there by 0.8 % (doc/notes/model-trim-corners.md).

The same target runs the model at each corner's pick through a -6 dBFS tone with a 64-conversion burst at +2 or
+6 dBFS. The codes return within 0.5 LSB of their error before the burst in 0 conversions at every corner
(benches/records/model_overload.txt, model, made on the design of commit a4e5476).

The gain drifts with temperature and supply at a fixed code (schematic records on the design of commit a4e5476).
`make gain-drift` gives 1.5 % over 0 to 85 C at tt and 7.0 % at ss (benches/records/gain_drift.txt), and
`make trim-drift` gives up to -14.2 % at ss, 1.7 V and 0 C for the code picked at 27 C and 1.8 V
(benches/records/trim_drift.txt), so a code picked once does not hold over the supply range with this conveyor.

## 7 Noise

The model bench estimates each noise source at each corner from block simulations on the schematic (.noise
estimates are labelled as such, because ngspice has no periodic noise analysis). The figures are from the CI
run of commit a4e5476. The table gives them referred to the input and integrated over 2.0 to 3.33 MHz at tt,
taking the per-conversion terms as white and flat in band (a sixth of their power), and the shaped ones through
the model.

| Source | In band at tt, uV rms | Basis |
|---|---|---|
| Quantization, 8 bits, shaped | 191 | LSB 6.25 mV through NTF = 1 - z^-1 + z^-2 |
| Loop filter (.noise estimate) | 338 | model bench, 0.131 LSB rms a conversion; 416 uV at ff_hot and 232 uV at ss_cold |
| Sampler kT/C | 40 | 0.0155 LSB rms a conversion |
| CDAC precharge kT/C | 35 | 0.0136 LSB rms a conversion |
| Node reset and residue writes | 21 | 0.0058 and 0.0057 LSB rms a conversion |
| Comparator (.noise estimate), shaped | 66 | 0.29 mV rms at the node, 1.1 % of its power in band |
| Root sum of squares | 398 | |
| Model | 369 | SNR of 57.68 dB at -6 dBFS, each term shaped as the loop shapes it |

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
bench's supply current. Figures are at tt from the CI run of commit a4e5476 (schematic and OpenSTA).

| Part | Power, mW |
|---|---|
| Charge amplifier with its bias (chargegain, 305 uA) | 0.55 |
| Other analog blocks (sampler drivers, CDAC, comparator) | 0.16 |
| Analog total (power bench) | 0.712 |
| Logic, registers | 0.270 |
| Logic, clock network | 0.189 |
| Logic, other gates and port buffers | 0.277 |
| Logic total (OpenSTA, placed) | 0.737 |
| Total | 1.448 |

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
which bisects the trim code. Its figures from the CI run of commit a4e5476 (extracted), in which that
configuration ended in SIGNOFF PASS, are below. The configuration now also runs core_gain_mismatch, the same
bench in four fixed-seed mismatch samples at tt, which misses (section 6), so it ends in SIGNOFF OPEN.

| Corner | Best code | Gain at the best code | Other codes run | Carry-over | Read of two zero residues | Supply |
|---|---|---|---|---|---|---|
| tt | 5 | -0.997 | -0.950 (4), -1.017 (6) | 0.41 % | 0.004 fC | 362 uA |
| ss_cold | 7 | -0.974 | -0.815 (4), -0.910 (6) | 0.70 % | -0.003 fC | 387 uA |
| ss_hot | 7 | -0.977 | -0.861 (4), -0.930 (6) | 0.75 % | -0.004 fC | 350 uA |
| ff_hot | 7 | -0.999 | -0.890 (4), -0.960 (6) | 0.29 % | 0.011 fC | 324 uA |

Each conveyor output carries about 55 fF of wiring (doc/notes/core-output-parasitics.md), and the conveyor's
inner nodes carry 96 to 214 fF, against the few fF that the schematic estimates. That costs 5 to 15 % of the
gain against the schematic, so every corner but tt needs code 7, the top of the trim range, and core_gain holds
at ss_cold by 0.014. The carry-over that the bench reads is mostly what the transfer leaves on the node, which
the bench's node reset dumps into the next read (doc/notes/chargeamp-real-node-transfer.md). An earlier layout
read 12 to 23 % of carry-over and a gain near -1 at every corner, but both figures came from read offsets of
0.4 fC that its asymmetric wiring put on every read (doc/notes/core-carryover.md). The channel configuration
still simulates the schematic leaves, because an extracted core in every whole-channel bench does not fit the CI
budget, so the rows that the specification judges on extracted transistors are met on the schematic only. The
drawn core's mismatch run at tt (`make core-mismatch`, twelve fixed-seed samples, extracted, on the design of
commit a4e5476) misses in samples 3, 4 and 5, and CI runs samples 1 to 4 as core_gain_mismatch, which misses
(section 6, signoff/pending).

The areas are listed below. The core's comes from the layout, the logic's from the flow, and the rest is an
estimate that says so.

| Part | Area | Source |
|---|---|---|
| Charge amplifier core | 0.109 mm2 (108,568 um2, 7.37 pF of wiring) | drawn, from signoff |
| Logic | 90 x 90 um, 0.0081 mm2 | placed and routed |
| Memory cells, CDAC, comparator, bias | about 0.02 mm2 | estimate from the capacitor units (12 x 144 and 255 x 2 units of 1 um with 1 um spacing) and the devices |

The drawn core is 18 times the 0.006 mm2 of the plan's area budget. Its wiring channels and one ring per device
group take most of it.

![Charge amplifier core layout](plots/chargeamp_layout.png)

## 10 Logic implementation

The logic runs through the stock OpenROAD flow on sky130_fd_sc_hd at 192 MHz on a 90 x 90 um die (flow/), with a
clock tree of clkbuf_4 on the ungated clock alone. Each clock gate (dlclkp, sized in the RTL by its group)
drives its registers directly. The SDC holds each group of control lines to the delay with which the channel
co-simulates it at the slow corner, and loads every port with 20 fF. In the logic_flow bench of the CI run of
commit a4e5476, the routed logic has no routing violation, 0.017 ns of setup slack at ss_100C_1v60 and 0.216 ns
of hold slack at ff_n40C_1v95, both with a 5 % derate. OpenSTA on that routed netlist (`make logic-delays`)
puts the lines at the blocks 2.3 to 3.2 ns after their edge at the slow corner, 1.1 to 1.5 ns at tt and 0.8 to
1.0 ns at ff_hot (the logic subcircuit's table). The residue write lines and cin, which open in that order at
the P11 rise through the blocks' own drivers, are skewed by at most 0.120 ns (slow corner, derate on their data
paths), within the 0.13 ns that node_order_writes asks of the channel (doc/notes/logic-paired-skew.md).
