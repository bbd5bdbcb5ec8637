# Loop-noise benches reached their operating point through a transient

## What failed

The loop-noise bench (benches/lfnoise.sp) and the model's noise deck (benches/model_noise.sp) freeze the charge
amplifier in its transfer phase and run .noise. At tt and ss_cold the operating point of their noise analyses
failed in Newton, in dynamic and true gmin stepping and in source stepping, and ngspice fell back to a transient
operating point. In lfnoise.sp this happened to both analyses at ss_cold and to the thermometer analysis at tt,
whose second analysis converged through dynamic gmin stepping. At ss_hot and ff_hot the direct solve failed
too, and dynamic gmin stepping found the point.

The fallback is not a DC solution. The transient starts with no current in the 1 GH inductors that tie z_p,
z_n, ctln and ctlp to their reset levels, and over its 10 us they carry almost none, so these nodes are left
where the transient put them. The operating point kept by the noise analyses, printed with `keepopinfo`, was as
follows.

| Node | tt, fallback | ss_cold, fallback | ss_cold, converged | Level set by the inductor |
|---|---|---|---|---|
| z_p, z_n | 1.132 V | 0.988 V | 0.900 V | vcm, 0.900 V |
| ctln | 0.539 V | 0.543 V | 0.738 V | vcmn |
| ctlp | 1.394 V | 1.300 V | 1.166 V | vcmp |

## Cause

Two groups of nodes stall Newton. At tt the positive half of the conveyor's input stage (x_p, api_p, gpm_p,
gnm_p and the node behind it) swings by up to 0.4 V between iterations and does not settle within the 100
iterations of itl1. At ss_cold the inner nodes of the residue memory's three-input gate stacks (for example
xresmem.mlrda10_m1 between two off PMOS devices) float, held only by junction leakage at 0 C. The same circuit
converges directly under `op` and `ac` at tt, so the failure depends on the path Newton takes and not on the
equations. The noise analyses that converged through gmin stepping reach exactly the `op` solution.

## Fix

Both decks now set `.option gmin=1e-10 itl1=1000`, with a comment on why. Nodesets were tried first and did not
help. Nodesets at the `op` solution on the conveyor's nodes, or on every node, still failed at tt. Nodesets on
the thirty gate-stack nodes failed at ss_cold and made tt worse. rshunt of 1e12 ohm and changes of pivtol and
pivrel did not help either. itl1 of 1000 alone converges directly at ss_hot and ff_hot, needs gmin stepping at
tt and still fails at ss_cold. gmin of 1e-11 S with itl1 still fails at ss_cold, while 3e-11 and 1e-10 S
converge directly at every corner. 1e-10 S is kept for margin. itl1 of 200 is too few at ff_hot and 400 is
enough. 1000 is kept for margin.

With the fix, both analyses of lfnoise.sp converge in Newton at tt, ss_cold, ss_hot and ff_hot. run.log shows
no gmin stepping, source stepping or transient operating point. The same holds at the nine crossings of
benches/crossed.toml. model_noise.sp converges the same way at tt. The bench runs in 17 CPU-seconds for the four
corners, where the fallback took 98.

## Figures

The loop-noise bench at the sign-off corners (schematic) is shown below, before and after the change.

| Corner | inband_uv before | inband_uv after | conveyor_uv before | conveyor_uv after | density_nv_1mhz before | density_nv_1mhz after |
|---|---|---|---|---|---|---|
| tt | 310.31 | 310.24 | 309.46 | 309.39 | 7356.7 | 7345.8 |
| ss_cold | 213.69 | 240.56 | 212.57 | 239.56 | 1983.1 | 3141.6 |
| ss_hot | 268.64 | 268.61 | 267.47 | 267.44 | 5471.0 | 5465.5 |
| ff_hot | 339.00 | 338.95 | 338.08 | 338.02 | 8747.9 | 8728.5 |

ss_cold moves by 12.6 % in band, because the old figure was taken at the fallback point. tt barely moves, because
its spectrum comes from the second analysis, which had already converged through gmin stepping. At ss_hot and
ff_hot the old point was the true one. With itl1 alone they give exactly the old figures, so their small shifts
(0.02 % in band, 0.1 % and 0.2 % in density at 1 MHz) are the cost of the raised gmin. That gmin is placed across
every junction, so it also loads the high-impedance z nodes slightly. reset_uv and write_uv do not move. The
loop_noise row still misses its 200 uV limit at every corner (worst 338.95 uV at ff_hot).

At the crossed corners (benches/crossed.toml) every cold crossing fell back to the transient in both analyses.
The in-band figures before and after are listed below.

| Crossing | inband_uv before | inband_uv after |
|---|---|---|
| ff_cold | 342.85 | 346.43 |
| ss_cold_1v9 | 265.78 | 288.48 |
| ss_cold_lowrc | 255.60 | 283.67 |
| sf_cold | 242.72 | 240.66 |
| fs_cold | 197.23 | 268.07 |
| ff_hot_1v7, ff_hot_highrc, sf_hot, fs_hot | 329.91, 280.96, 352.15, 325.94 | 329.84, 280.92, 352.10, 325.89 |

The model's noise deck gives an a1 plate variance of 2.559e-5 V² at tt with the fallback, 3.5636e-5 V² at the
converged point with itl1 alone, and 3.5622e-5 V² with the kept options. The model bench at tt therefore moves
as follows.

| Figure | Before | After |
|---|---|---|
| loop_noise_estimate_uv | 279.96 | 330.00 |
| SNR | 58.44 dB | 57.85 dB |
| Gain at the picked trim code | -0.9513 (code 2) | -0.9013 (code 1) |

The trim task picks by the lowest tone power, and codes 1 and 2 were within 0.1 % of each other before (7.5674e-3
and 7.5627e-3) and within 0.6 % after (8.2406e-3 and 8.2833e-3). The higher loop noise tips the pick to code 1,
whose gain lies outside the -1.08 to -0.92 window. The snr, trim_model, trim_confirmed and trim_model_tt rows
of the model bench therefore miss at tt.

## Also found

lfnoise.sp sets `.param vdd=1.8` after the corner header, which overrides the corner's own supply. Every corner
of that bench runs at 1.8 V. model_noise.sp takes vdd from the header. This was left as it is, because the
change would move the measurement.
