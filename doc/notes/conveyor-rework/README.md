# Conveyor without folding, not yet in the channel

The conveyor without folding of the revised plan (architecture sections 3 and 5) was drawn and simulated on
its block benches, but the channel and every sign-off row still use the first-cut folded conveyor, its bias
generator, CMFB and grounded residue capacitors. The rework is kept in the history under the commit "Keep the
conveyor without folding in the history", and the notes in this folder record the failures met on it.

## 1 Design

Each side has lvt input devices with their bodies on the conveyor input, level-shift capacitors of about 1 pF
refreshed from a replica branch through break-before-make switches derived from cin, active-input mirrors of
11 input units against 25 output units, trim legs of 1, 2 and 4 units switched at the mirror gates, and
low-voltage output cascodes. One auxiliary pair with a shared tail holds the two inputs at vcm. Each residue
pair is one floating 20-unit MIM. The bias generator splits the supply into thirds with three equal lvt
diodes for the mirror regulation levels.

## 2 Results

The table gives the block-bench figures of the rework, all on the schematic. ss_cold and ff_hot of
chargegain did not finish, and its mismatch samples were not run.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Gain at the best code | -1.004 | not run | -0.995 | codes 0 and 1 only | -1.04 to -0.96 |
| Untrimmed gain | -0.952 | not run | -0.953 | not run | within 8 % of -1 |
| Trim step | 2.05 % | not run | 2.95 % | not run | 3.0 to 4.0 % |
| Carry-over | 0.06 % | not run | 0.62 % | not run | at most 1 % |
| Residue common-mode gain | 0.060 | not run | 0.053 | not run | at most 0.2 |
| Least Vds - Vdsat | 28.5 mV | not run | -54 mV | not run | at least 50 mV |
| Input conductance per device | 452 uS | not run | 322 uS | not run | at least 510 uS |
| Loop noise (.noise estimate) | 46.5 uV | 33.5 uV | 178 uV | 270 uV | at most 200 uV |
| Common-mode loop phase margin | 94.7 deg | 92.2 deg | 92.9 deg | 99.4 deg | at least 45 deg |
| Mirror loop crossover | 234 MHz | 208 MHz | 190 MHz | 233 MHz | at least 250 MHz |
| Start-up | 0.57 us | 0.82 us | 0.82 us | 0.39 us | at most 2 us |

## 3 Open

The chargegain bench takes about 28 CPU-minutes at tt, because Newton's method needs about 20 iterations a
time point on the regulated and boosted loops under the sign-off options, so its four corners and twelve
mismatch samples do not fit the CI budget. Headroom at ss_hot (the cascodes and the auxiliary pair's tail),
the trim step (the legs deliver 55 to 75 % of their design step), the noise at the hot corners, the input
conductance and the mirror crossover are open, each with its note here.
