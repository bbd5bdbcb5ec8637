# Drawn core out of its trim range at the crossed corners

## What failed

`make crossed-core` runs the chargegain bench on the drawn core's extraction at the crossings of
benches/crossings.toml and benches/crossing_lowrc.toml. On the design of commit a684294 (residue capacitors of
6.88 um, about 99 fF) four of the nine crossings missed core_gain or gave no figure:

| Crossing | Gains of the bisection | Best | Schematic, best |
|---|---|---|---|
| ss_cold_lowrc (ss, 0 C, 1.7 V, passives low) | -0.759, -0.846, -0.921 at codes 4, 6, 7 | -0.921 (code 7, the top) | -1.000 |
| ff_hot_1v7 (ff, 85 C, 1.7 V, passives low) | -0.862, -0.918, -0.950 at codes 4, 6, 7 | -0.950 (code 7) | -1.003 |
| fs_hot (fs, 85 C, 1.9 V, passives low) | -0.855, -0.907, -0.944 at codes 4, 6, 7 | -0.944 (code 7) | -1.014 |
| ff_cold (ff, 0 C, 1.9 V, passives low) | -0.956, -1.011, -1.007 at codes 4, 5, 6 | none: code 6 below code 5 | -0.977 |

The other five met (-0.984 to -1.030). The schematic met at all nine, and at the locked corners the drawn core
already needed code 7 everywhere but tt. At code 4 the extraction lay below the schematic by 0.2 % at ss_cold,
4 % at tt, 6 % at ss_hot and 13 % at ff_hot.

## Cause

Found on copies of the extraction, each run with the bench's own bisection at the nine crossings:

- A zero-residue transfer at ss_cold_lowrc, code 7, takes both outputs from 0.91 V to 0.69 V by the opening of the
  write (0.77 V at ss_cold), and to 0.86 V if the input switches never close. When cin closes, the followers'
  bias line gn jumps 39 mV (7.2 fF from cin_g) and the node's common mode rises 18 mV, and the conveyor carries
  that charge to both outputs as gn relaxes.
- With the couplings of cin_g to gn and of cin_gb to vbp removed, ff_cold grows with the code again (-1.015 at
  code 5), but ss_cold_lowrc, ff_hot_1v7 and fs_hot still miss (-0.931, -0.955, -0.949). With all 87 couplings
  of cin_g and cin_gb to other nets removed they give -0.935, -0.958 and -0.952. The switch drivers' couplings
  are therefore not the main cause.
- With every residue capacitor drawn larger, all nine crossings meet: -0.981 to -1.030 at 8.0 um, -0.998 to
  -1.020 at 9.0 um. At ss_cold_1v9, code 4 went from -0.958 to -1.066 and -1.127.

The outputs leak (design review R11), and the drawn outputs carry 55 fF of wiring each, against 18 fF in the
schematic's estimates, and 16 fF on each residue plate, against none. With 99 fF residue capacitors a larger
part of the written charge stays on the wiring or leaks away during the 10 ns write, and the common-mode charge
moves the outputs further, most at the hot corners, at 1.7 V and with the MIM at its low corner.

## Fix

Each residue capacitor is an 8.0 um square MIM (133 fF), in the schematic and in the layout, and the schematic
carries the drawn core's wiring: 47 fF on each output in the residue memory (55 fF with the conveyor's 8 fF) and
16 fF on each residue plate. The crossing ss_cold_lowrc became a corner of signoff/welcs_chargeamp.toml
(benches/crossing_lowrc.toml), so core_gain and core_carryover hold there in CI; benches/crossed.toml keeps it
among its crossings.

9.0 um was tried first. It gave the drawn core more margin (core_gain -0.984 at ss_cold, carry-over at most
0.85 %), but it lifted the schematic's gain at code 4 to -1.081 at tt and -1.102 at ff_hot, and the channel's
shaping_z1, which the shaping bench takes at code 4, to -1.131 and -1.146, past its -1.12 (signoff run of
signoff/welcs.toml on that design, outside CI). 8.5 um gave -1.073 at code 4 at ff_hot on the schematic, at the
edge. 8.0 um keeps shaping_z1 met at tt, ss_hot and ff_hot.

## Result

On the design of this change (extracted, the bench's own bisection; `signoff sim signoff/welcs_chargeamp.toml
chargegain` at the five corners, `make crossed-core`, `make core-mismatch`):

- core_gain -0.966 (ss_cold_lowrc, code 6) to -0.998 (ff_hot, code 5) at the five corners, with the best codes
  at 3 to 6; core_carryover at most 0.97 % (ss_cold).
- All nine crossings meet core_gain, -0.966 to -1.017 (benches/records/crossed_core.md). core_carryover reads
  1.09 % at ff_cold, over its 1 %: the read offset of 0.014 fC counts twice in the bench's carry-over sum (0.57 %)
  and the rest is the difference between the a1 and a2 paths. That case is on signoff/pending
  (crossed_core_carryover).
- The twelve mismatch samples at tt meet in eleven; sample 9 gives -0.955 at code 3 and -1.047 at code 4
  (benches/records/core_mismatch.txt). Samples 1 to 4, which core_gain_mismatch runs in CI, meet (-0.978 to
  -1.001). The layout change renumbers the extracted devices, so a seed draws other mismatch than before; the
  miss now comes from the step from code 3 to code 4, 7.4 to 14.9 % on the drawn core against 2.2 to 7.8 % for
  the other steps run.
