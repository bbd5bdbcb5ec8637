# Output drift in the drawn core's mismatch samples

## What fails

On the drawn core's extraction, on the channel's own node at tt, the chargegain bench's mismatch samples 3 and 4
miss -1.04 to -0.96. Sample 4 reaches only -0.883 at code 7, the top of the trim range, and in sample 3 the gain
does not grow with the code (-0.876, -0.868 and -0.938 at codes 4, 6 and 7). The row core_gain_mismatch of
signoff/welcs_chargeamp.toml runs samples 1 to 4 in CI and fails on both; `make core-mismatch` records all
twelve (benches/records/core_mismatch.txt), where sample 5 also misses, because its gains at codes 5 and 6
(-1.001 and -1.000) do not grow with the code.

In sample 4 at code 7 the outputs sit at 0.904 V (z_p) and 0.882 V (z_n) at the end of the output reset and
fall to 0.62 V and 0.36 V by the end of a zero-residue transfer. With the 5 mV step, z_n is at 0.47 V when the
writes open, the NMOS output cascode of z_n has 0.07 V of Vds left, and the node keeps 1.5 mV of differential
residue (0.1 mV in the nominal core), so the gain compresses at every code.

## Cause

Two currents that are not the residue's reach the outputs during the transfer, and nothing but the CMFB's sense
capacitors holds the outputs against them.

1. Static imbalance of each output. During the output reset the switches hold both outputs at vcm, and the
   difference between each output's PMOS and NMOS currents flows into them: in sample 4 about -7 uA at z_n and
   +1.6 uA at z_p (the reset switches' drops, -18 mV and +4.3 mV, over about 2.6 kohm). The operating points
   of the schematic with the twelve seeds (tt, code 7; not the same draws as the extraction's, whose devices
   are instanced differently) split it as follows, as standard deviations over the seeds:

   | Part | Common mode | Differential |
   |---|---|---|
   | whole imbalance of an output | 2.7 uA | 2.9 uA |
   | folding sources, I(MBP) - I(MTP), times the mirror ratio 3.43 | 3.8 uA | 0.7 uA |
   | output mirrors' ratio (3.0 % PMOS, 3.5 % NMOS, of 46 uA) | 1.7 uA | 2.7 uA |

   The folding sources of both sides copy the same two reference devices of the bias block, so their error
   is mostly common; each folding source carries 58 uA of which 13 uA reaches its mirror, which is why a
   2 % error there weighs 3.43 times 4.5 over. The differential part comes from the output mirrors' units
   (0.5/0.5 PMOS and 0.5/1 NMOS), whose 3 % ratio error on 46 uA of quiescent current the output
   integrates for the whole 10 ns write on about 0.24 pF: 0.12 V for each standard deviation.
2. Common-mode charge within the transfer. When the input switches close, the followers' bias line gn jumps
   by about 33 mV on the extraction (4.5 mV on the schematic), and the node's common mode follows it by about
   15 mV, then relaxes over the transfer as gn does (time constant about 5 ns, the replica diode against the
   gates of twenty followers). The conveyor carries that common-mode charge to both outputs. The largest
   couplings into bias lines are cin_g to gn (7.2 fF) and cin_gb to vbp (6.3 fF).

The CMFB cannot hold the common mode against either, because on the drawn core its control lines carry 97 fF
(ctln) and 85 fF (ctlp) of wiring, against the schematic's estimate of 2 fF, so only about 8 % of the outputs'
common-mode movement reaches the CMFB devices' gates during the transfer (about 30 % on the schematic), and it
refreshes them to fixed levels (vcmn, vcmp) in every reset, so it keeps no memory of the drift.

## Runs

The figures of the diagnosis and of attempts 1 to 3 are the chargegain bench at tt on a copy of the drawn
core's extracted netlist (the run folders of `signoff sim signoff/welcs_chargeamp.toml chargegain --corner tt
--samples 12`), with the deck's search replaced by one run at the code named, and with the change named
inserted into the copy; those changes were not carried into the schematic or the layout. Attempt 4 was drawn,
extracted and run with the bench's own search. The gain is the bench's (rd3 - rd2) / (qr2 - qr1).

Diagnosis, no change to the design:

| Copy | Nominal | Sample 4, code 7 | Sample 3, code 7 | Seen |
|---|---|---|---|---|
| as extracted | -1.074 (code 7), -0.996 (code 5) | -0.883 | -0.938 | outputs 0.74 V (nominal) and 0.47 V (sample 4, z_n) when the writes open |
| 2 pF from gn and gp to vcm | -1.051 (7) | -0.870 | -0.808 | gn jumps 6 mV, but the outputs still fall (0.68 V nominal) |
| cin_g to gn and cin_gb to vbp removed | -1.065 (7) | -0.881 | -0.971 | vbp no longer moves; outputs as before |
| every coupling of a bias line to a switch driver removed (101 capacitors) | -1.064 (7) | | | nominal outputs 0.74 V as before |
| control lines' wiring scaled by 0.15 | -1.087 (7) | -0.901 | -1.033 | a stronger common-mode hold in the transfer |
| vcmn and vcmp 20, 40 or 60 mV lower | -1.083, -1.083, -1.076 (7) | -0.906, -0.936, -0.974 | | at 60 mV the nominal outputs stay at 0.93 to 1.02 V through the transfer |
| vcnm 0.1 V lower (more room under the NMOS output cascodes) | -1.089 (7), -1.015 (5) | -0.866 | -1.046 | headroom alone does not restore sample 4 |

A common mode held at its reset level brings sample 4 just inside the limit (-0.974 at code 7). The rest of its
loss is its differential imbalance.

Attempts:

1. Sense capacitors switched between the control line (transfer) and vcmn or vcmp (reset), so that the CMFB
   keeps the drift of the last transfer (the two-phase switched-capacitor CMFB). With a 1 um fixed and a
   1 um switched capacitor from each output to each control line, the nominal core gave -1.081 (code 7) and
   -1.005 (code 5), sample 4 -0.896 and sample 3 -1.063. With the switched capacitors alone and the control
   lines' wiring scaled by 0.3, sample 4 gave -0.787, a tenth worse than before: the loop moves each control
   line by a share of the drift per conversion (ctln 0.678, 0.634, 0.606 and 0.588 V in the resets before
   conversions 0 to 3 of sample 4), so it had not settled by the bench's third and fourth conversions, and it
   acts on the common mode only. Left out.
2. A loop for each output on the CMFB's NMOS devices, each output's devices on a gate of their own: a
   capacitor samples the output in the 2.6 ns between the output reset opening and the input switches
   closing, when only the imbalance moves the output, and shares its charge with that gate in the reset.
   Sample 4 gave -0.989 at code 7 and the nominal core -1.009 at code 5 (sample 3 -1.086 at code 7), but the
   gate that serves z_n fell from 0.68 to 0.41 V over four conversions without settling: three NMOS units carry
   5 uA, less than the 7 uA that z_n sinks too much, and the sampling plate carries the gate's level onto the
   output at each sample. The same loop on the PMOS devices (which can add current) or on six NMOS units gave
   windows that the switches' own delays shorten to about 1.5 ns and samples that the input switches' closing
   reaches: on the PMOS devices the nominal core gave -0.900 at code 5 and sample 4 +1.76 at code 7, on six
   NMOS units -0.989 and -0.820. Left out.
3. A weaker output reset (0.42/1 NMOS and 0.84/1 PMOS, about 15 kohm), so that each output's imbalance shows
   as a voltage in the reset, sampled there and shared with each output's gate of six NMOS units at the start
   of the transfer, with break-before-make sequencing of the sampling capacitor. The loop rang from conversion
   to conversion (nominal z at the end of the resets 0.95, 0.82, 0.89 and 0.82 V) and the nominal core gave
   -0.827 at code 5, sample 4 -0.844. Left out. A loop of this kind that settles within a few conversions also
   puts the kT/C noise of its gate on each output separately: about 0.4 mV on the gate, through 160 uS, is
   0.6 fC a transfer, about 0.2 LSB of node charge, which the error feedback does not shape.

4. Carried through the layout: the CMFB's control units moved to the inner end of the mirror rows and the bias
   lines gn, gp, vbn and vbp given track levels of their own, one level from any other track. The extraction
   gave ctln 72 fF and ctlp 65 fF of wiring (from 97 and 85), vbp to cin_gb 1.2 fF (from 6.3) and gn to cin_g
   0.3 fF (from 7.2), LVS and DRC passed, but the twelve-sample run at tt missed in three samples again (-0.760,
   -0.927 and -0.892 at code 7, samples 3, 4 and 5), a tenth worse at its worst. Left out. Moving devices in the
   layout renumbers the extracted devices, so the same seed draws a different mismatch: sample 4 of this run is
   not sample 4 of the design, and only the spread of the twelve compares.

## State

The residue capacitors later grew from 6.88 to 8.0 um for the crossed corners (doc/notes/core-crossed-trim-range.md),
so the same imbalance and common-mode charge move the outputs less. On that design samples 1 to 4 meet
core_gain_mismatch (-0.978 to -1.001), and the twelve-sample run misses in sample 9 alone (-0.955 at code 3,
-1.047 at code 4), where the gain falls in the drawn core's coarse step from code 3 to code 4. The layout change
renumbers the extracted devices, so these samples draw other mismatch than the samples above. The imbalance
itself is unchanged: an output stage with a third of the quiescent current or less for the same mirror area (the
conveyor without folding, signoff/pending conveyor_rework) and a CMFB that keeps the common mode's drift from
transfer to transfer are still the way to remove it.
