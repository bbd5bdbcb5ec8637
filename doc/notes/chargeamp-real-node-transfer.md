# Charge transfer on the channel's own node

## What failed

The chargegain bench used to load the core with a replica of the conversion node: four 198 fF MIMs a side, one
MIM across the node for the CDAC and 40 fF of wiring. With the channel's own node in its place (the sampler,
CDAC and comparator instances of welcs_channel in their transfer states, and the 20 fF node wires), the drawn
core's best gain at ss_cold fell from -0.963 to -0.901, at code 7, the top of the trim range, and its carry-over
rose from 0.65 % to 4.0 % (extracted). The schematic gave -0.980 at code 7 and 2.8 % at ss_cold on the same node.

## Cause

The real node takes about a quarter more charge than the replica for the same voltage, because the replica's
40 fF did not cover the read switches of the twelve memory cells, the CDAC's node switches and plate
parasitics, or the comparator's input pair. At ss_cold the node holds about 2.65 pF a side (6.63 fC for a
5 mV differential step, schematic).

The conveyor's input conductance at ss_cold was 0.74 mS (421 uS from the NMOS followers and 315 uS from the
PMOS followers, each set of five units) behind a 260 ohm input switch, so the node discharged with a time
constant of about 4.3 ns. When the write switches opened, 11.3 % of the residue was still on the node
(schematic, ss_cold, code 7). The followers already ran in weak inversion, where twice the width gave only 8 %
more conductance.

The carry-over figure grows with that leftover for a reason of the bench. Every capacitor of the node stays
connected in the bench, so its node reset dumps the leftover through the ammeters with a time constant of
about 3 ns, and the tail reaches the next read 2.5 ns later. The residues that the conveyor actually wrote
carried 0.07 % of the previous residue (plate voltages of the pairs written in conversions 3 and 4, schematic,
ss_cold). In the channel the cells and the CDAC leave the node in P11 and take the leftover with them.

## Fix

The input followers now carry twice the current. The changes are listed below. Every one is a change of unit
count or length, and the replica still sets 5 uA a unit.

| Device | Before | After | Reason |
|---|---|---|---|
| Input followers MFPN, MFPP | 5 units each | 10 units | twice the input conductance |
| Folding sources MTP and sinks MBP | 7 units | 12 units | the followers' current plus the same 10 uA for each mirror |
| Folding cascodes MCPP, MCPN | 2 units | 4 units | lower Vgs keeps the folding sources out of triode at ss_cold |
| Replica cascodes MREC, MRGC | 1 unit | 2 units | the same density as the folding cascodes |
| NMOS mirror units | 0.5/0.5 | 0.5/1 | flicker noise |
| Output mirror | 18 units on 5 | 24 units on 7 | ratio 3.43 in place of 3.6 |
| Mirror input cascodes | 10 units | 14 units | two per input unit, as before |
| cinb pull-down, nor2 pull-up, cin_gb pull-down, cin_g pull-up | one device | two | the input switches close about 0.5 ns earlier at ss_cold on the drawn core |

At ss_cold the input conductance is now 1.47 mS and 3.4 % of the residue is left when the writes open
(schematic, code 7). With the twelve folding source units and the old two cascode units, the folding node sat
near triode at ss_cold (45 uS of source conductance against 194 uS of cascode transconductance), which cost
about 8 % of gain. Four cascode units bring that conductance down to 23 uS.

The extra folding current raised the loop noise by about 15 % (lfnoise, ss_hot, 269 to 311 uV), which moved the
model's trim pick at ss_hot from -0.941 to -0.907. The NMOS mirror units' flicker noise was the largest term of
the .noise run, and 1 um units brought the model's loop-noise estimate at ss_hot back to 264 uV, where the pick
is -0.946 again.

The faster transfer raised the gain at every corner by 2 to 8 %. At the shaping bench's fixed code 4 that took
z1 at ff_hot to -1.15 (schematic), so the mirror ratio came down from 3.6 to 3.43.

Input switches of twice the width were tried as well. They lowered the carry-over further but their larger
charge kick moved the outputs' common mode, the steps between codes 6 and 7 reached 17 % in some mismatch
samples at tt, and two of twelve samples missed gain_mismatch. They were taken out again.

## Figures

The clean-clone CI run of commit a4e5476 gave the figures below, with the charge amplifier on the channel's
own node. Gain and carry-over are at the best code.

| Corner | Drawn core gain (code) | Drawn core carry-over | Schematic gain (code) | Schematic carry-over | Loop noise | Model pick, SNR |
|---|---|---|---|---|---|---|
| tt | -0.997 (5) | 0.41 % | -0.991 (4) | 0.01 % | 318 uV | -0.900, 57.68 dB |
| ss_cold | -0.974 (7) | 0.70 % | -1.031 (7) | 0.48 % | 245 uV | -0.910, 59.74 dB |
| ss_hot | -0.977 (7) | 0.75 % | -1.022 (6) | 0.31 % | 280 uV | -0.946, 58.68 dB |
| ff_hot | -0.999 (7) | 0.29 % | -0.980 (3) | 0.16 % | 345 uV | -0.910, 56.18 dB |

The twelve mismatch samples at tt gave best gains of -0.966 to -1.033 (schematic). The power rose from 1.33 to
1.45 mW at tt, the drawn core from 0.088 to 0.109 mm2, and node_order_writes from 0.137 to 0.207 ns, because the
input switches now open later. The shaping bench's weights at code 4 meet their rows at tt, ss_hot and ff_hot
and miss at ss_cold (-0.797 and +0.832), where the untrimmed gain lies 21 % short of -1. The model's trim pick
misses at tt, ss_cold and ff_hot and its SNR at tt and ff_hot, as before. The model's gain per code, and with it
trim_confirmed, still comes from the model bench's own node replica (benches/model_fixture.spice).

A mismatch run of the drawn core's extraction on the channel's node, outside CI (tt, the bench deck with seeds 1
to 12), gave best gains of -0.988 to -1.027 in nine samples. Sample 4 reached only -0.883 at code 7, and in
samples 3 and 5 the gain did not grow with the code, so the bisection could not be read. In sample 4 the
outputs' common mode fell by about 0.3 V during the transfer (z_n at 0.42 V), which left the NMOS output cascode
43 mV of Vds. The nominal core also loses about 0.2 V of output common mode over the transfer (0.71 V when the
writes open at tt), as the design before this change did (0.74 V). The same run on that design gave five of
twelve samples outside -1.04 to -0.96. The item stays in signoff/pending (extracted_mismatch).
