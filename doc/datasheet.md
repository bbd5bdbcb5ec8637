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
| welcs_chargeamp | spice/welcs_chargeamp.spice | conveyor, CMFB and residue memory |
| welcs_logic | rtl/welcs_logic.sv | phase sequencer, bit pointer, pointers, code register, LFSR |
| welcs_channel | spice/welcs_channel.spice | the macro top |

## 5 Performance

Every figure here is from the schematic netlists, run by `signoff run signoff/welcs.toml` or, where named,
by `signoff sim` at one corner. The rows of the specification and their status at every corner are in the
README's table of results, and the open ones in signoff/pending.

The typical-corner characteristics are listed below.

| Characteristic | Value | Bench |
|---|---|---|
| Code error, 20 conversions at -6 dBFS, four delayed channels | 0.36 LSB rms | channel |
| Least bit-settling margin to the next comparator edge | 1.96 ns | channel |
| Residue weights of conversions n-1 and n-2, zero input in trim mode | -1.070, +1.071 | shaping |
| Analog supply power, -6 dBFS input | 0.60 mW | power |
| Comparator decision time at 1 mV (ss_cold) | 1.32 ns | comparator |
| Comparator offset sigma at the node, two samples of sixteen instances | 1.03 and 1.18 mV | comparator |
| Charge gain at trim codes 0 to 7 | -0.857, -0.904, -0.954, -1.007, -1.064, -1.124, -1.186, -1.252 | chargegain |
| Residue carry-over | below 0.01 % | chargegain |
| Loop-filter noise, input-referred, 2.0 to 3.33 MHz (.noise estimate) | 242 uV | lfnoise |
| Common-mode loop unity gain and phase margin | 21.8 MHz, 97.6 deg | cmfb_loop |
| Static SAR code error over six inputs | 0.2 LSB | sar_static |

The figure below shows the 20 codes of the typical-corner channel run against the ideal summed input, and the
error of each. It was made by doc/plots/plot_channel.py from that run's channel.txt.

![Channel codes at tt](plots/channel_tt.png)

The loop-filter noise is an estimate from .noise on a linear reduction of the write phase, as ngspice has no
periodic noise analysis. Its operating point converged only through ngspice's transient fallback, so a node of
that reduction may be unsettled.

The charge gain at the trim codes was taken from the chargegain runs of the same sign-off. Over the four
corners the best code moves from 2 (ff_hot) to 6 (ss_cold), so the untrimmed gain spreads from about -0.81 to
-1.07 at a mid code.

