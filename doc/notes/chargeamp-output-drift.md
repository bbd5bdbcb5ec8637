# Output drift in the drawn core's mismatch samples

## What fails

On the drawn core's extraction, on the channel's own node at tt, the chargegain bench's mismatch samples 3 and 4
miss -1.04 to -0.96. Sample 4 reaches only -0.883 at code 7, the top of the trim range, and in sample 3 the gain
does not grow with the code (-0.876, -0.868 and -0.938 at codes 4, 6 and 7). The row core_gain_mismatch of
signoff/welcs_chargeamp.toml now runs samples 1 to 4 in CI and fails on both; `make core-mismatch` records all
twelve (benches/records/core_mismatch.txt), where sample 5 also misses, because its gains at codes 5 and 6
(-1.001 and -1.000) do not grow with the code.

In sample 4 at code 7 the outputs sit at 0.904 V (z_p) and 0.882 V (z_n) at the end of the output reset and
fall to 0.62 V and 0.36 V by the end of a zero-residue transfer. With the 5 mV step, z_n is near 0.43 V when the
writes open, and the NMOS output cascode runs out of Vds, so the gain compresses at every code.

## Cause

Two currents that are not the residue's reach the outputs during the transfer, and nothing holds the outputs
against them but the CMFB's sense capacitors.

1. Static imbalance of each output. During the output reset the switches hold both outputs at vcm, and the
   difference between the PMOS and NMOS output currents flows into them. In sample 4 it is about -7 uA at z_n
   and +1.6 uA at z_p (the reset switches' drop, -18 mV and +4.3 mV, over about 2.6 kohm). At the operating
   point of the schematic with the twelve seeds (tt, code 7, not the same draws as the extraction's, whose
   devices are instanced differently), most of each output's imbalance is the difference of the two folding
   sources on its input side, I(MBP) - I(MTP), times the mirror ratio of 3.43: in seed 1, 2.58 uA times 3.43
   gives 8.9 of the 10.4 uA at z_n. Over the twelve seeds that term has a spread of about 4.6 uA and the
   whole imbalance about 4.4 uA. Each folding source carries 58 uA, of which only 13 uA reaches the mirror
   input, so a mismatch of 2 to 3 % of the folding current becomes 15 to 20 % of the mirror current.
2. Common-mode charge within the transfer. When the input switches close, the followers' bias line gn jumps
   by about 33 mV on the extraction (4.5 mV on the schematic), and the node's common mode follows it by about
   15 mV, then relaxes over the transfer as gn does (time constant about 5 ns, the replica diode against the
   gates of twenty followers). The conveyor carries that common-mode charge to both outputs. The largest
   couplings into the bias lines are cin_g to gn (7.2 fF) and cin_gb to vbp (6.3 fF).

The CMFB cannot hold the common mode against either, because on the drawn core its control lines carry 97 fF
(ctln) and 85 fF (ctlp) of wiring, against the schematic's estimate of 2 fF, so only about 8 % of the outputs'
common-mode movement reaches the CMFB devices' gates during the transfer (about 30 % on the schematic), and it
refreshes them to fixed levels (vcmn, vcmp) in every reset, so it has no memory of the drift.

## Runs

Every figure below is the chargegain bench at tt on a copy of the drawn core's extracted netlist (the run
folders of `signoff sim signoff/welcs_chargeamp.toml chargegain --corner tt --samples 12`), with the deck's
search replaced by one run at the code named, and with the change named inserted into the copy. None of these
changes was carried into the schematic or the layout. The gain is the bench's (rd3 - rd2) / (qr2 - qr1).

Diagnosis (no change to the design):

| Copy | Nominal, code 7 | Sample 4, code 7 | Sample 3, code 7 | Seen |
|---|---|---|---|---|
| as extracted | -1.074 | -0.883 | -0.938 | outputs 0.74 V (nominal) and 0.43 V (sample 4, z_n) when the writes open |
| 2 pF from gn and gp to vcm | -1.051 | -0.870 | -0.808 | gn jumps 6 mV, but the outputs still fall (0.68 V nominal) |
| cin_g to gn and cin_gb to vbp removed | -1.065 | -0.881 | -0.971 | vbp no longer moves; outputs as before |
| every coupling of a bias line to a switch driver removed (101 capacitors) | -1.064 | | | nominal outputs 0.74 V as before |
| control lines' wiring scaled by 0.15 | -1.087 | -0.901 | -1.033 | stronger common-mode hold in the transfer |
| vcmn and vcmp 20, 40 or 60 mV lower | -1.083, -1.083, -1.076 | -0.906, -0.936, -0.974 | | at 60 mV the nominal outputs stay at 0.93 to 1.02 V through the transfer |

So a common mode held at its reset level brings sample 4 just inside the limit (-0.974 at code 7), and its
remaining loss is the differential part of its imbalance.

Attempts:

1. Sense capacitors switched between the control line (transfer) and vcmn or vcmp (reset), so that the CMFB
   keeps the drift of the last transfer (the two-phase switched-capacitor CMFB). With a 1 um fixed and a
   1 um switched capacitor from each output to each control line, the nominal core gave -1.081 (code 7) and
   -1.005 (code 5), sample 4 -0.896 and sample 3 -1.063. With the switched capacitors alone and the control
   lines' wiring scaled by 0.3, sample 4 gave -0.787, a tenth worse than before: the loop moves each control
   line by a share of the drift per conversion (ctln 0.678, 0.634, 0.606 and 0.588 V in the reset before
   conversions 0 to 3 of sample 4), so it had not settled by the bench's third and fourth conversions, and the
   differential imbalance stays. Left out.
2. A loop for each output on the CMFB's NMOS devices, which take a gate of their own: a 1.4 um capacitor samples
   the output in the 2.6 ns between the output reset opening and the input switches closing, when only the
   imbalance moves the output, and shares its charge with that gate in the reset. Sample 4 gave -0.989 at code
   7 and the nominal core -1.009 at code 5 (sample 3 -1.086 at code 7), but the gate that serves z_n fell from
   0.68 to 0.41 V over four conversions without settling: the three NMOS units carry 5 uA, less than the 7 uA
   that z_n sinks too much in sample 4, and the sampling plate carries the gate's level onto the output at every
   sample. Not a usable design as it stands. Left out.
3. The same loop on the CMFB's PMOS devices, which can add current for a sinking output. The sampling plate then
   swings between the output (0.9 V) and the gate (1.3 V), and the window that stays clear of the reset's
   switches is only about 1.5 ns. The samples were corrupted by the plate's own charge and the gates ran off:
   the nominal core gave -0.900 at code 5, sample 4 +1.76 at code 7. Left out.

## State

The row core_gain_mismatch stays on signoff/pending as missed, with sample 4 at -0.883 (code 7) and sample 3's
gains not growing with the code. What the runs point to: a loop for each output that has the range for the
whole imbalance on both sides (both CMFB devices of an output under it), and a sampling capacitor whose plates
do not swing between the output's level and the gate's; or less folding current against the mirror current,
which the conveyor without folding (signoff/pending, conveyor_rework) gives.
