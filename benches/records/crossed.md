# Block benches at the crossed corners of benches/crossed.toml, schematic

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the best trim code, every corner (extracted) | at least -1.04, at most -0.96 | -1.0338 |  | sf_cold | -1.0338 | -0.97694 | met on the schematic |
| Loop-filter noise referred to the input, 2.0 to 3.33 MHz, estimate from .noise (extracted) | at most 200 | 331.05 | uV | sf_hot | 238.1 | 331.05 | missed on the schematic |
| Phase margin of the charge amplifier's common-mode loop | at least 45 | 93.906 | deg | ff_hot_highrc | 93.906 | 119.02 | met on the schematic |
| Bias and charge-amplifier common mode settled after power-up | at most 2 | 0.38536 | us | ss_cold_lowrc | 0.32287 | 0.38536 | met on the schematic |
| Comparator decision time at 1 mV input (schematic) | at most 2 | 1.331 | ns | ss_cold_lowrc | 0.758 | 1.331 | met on the schematic |
| Decisions that the comparator's held output dh no longer shows just before the next clock rise, after the reset half (schematic) | at most 0 | 0 |  | ff_hot_1v7 | 0 | 0 | met on the schematic |
| Worst code error of the SAR bit loop over six static inputs: both ends, either side of mid-scale and either side of the bit-6 step (schematic) | at most 1 | 2.1 | LSB | ss_cold_lowrc | 0.2 | 2.1 | missed on the schematic |
| Trim-mode conversions whose bit 0 differs from tbit, with tbit set against the comparator's own LSB decision | at most 0 | 0 |  | ff_hot_1v7 | 0 | 0 | met on the schematic |
| Worst code error of the trim-mode conversions, in which the forced bit 0 adds up to one LSB to the quantization error | at most 1.5 | 1.2 | LSB | ff_hot_1v7 | 1.2 | 1.2 | met on the schematic |
| Time from the last MSB node-switch gate passing half the supply to the first precharge gate doing so, at the P11 rise (schematic) | at least 0 | 0.41523 | ns | ff_cold | 0.41523 | 0.75754 | met on the schematic |
| Worst memory-cell TG resistance over 0.45 to 1.35 V, low enough that a 1.6 V write step settles to a quarter LSB of the summed input (6.25 mV in one channel) within the 5 ns write window | at most 4 | 3.5989 | kOhm | ss_cold_lowrc | 1.2965 | 3.5989 | met on the schematic |
| Worst CDAC MSB node TG resistance over 0.45 to 1.35 V, low enough that the MSB settles to a quarter LSB in the 2.2 ns that a bit phase leaves after a 2.0 ns decision and the latch | at most 1.5 | 1.4514 | kOhm | ss_cold_lowrc | 0.46598 | 1.4514 | met on the schematic |
| Worst node-reset TG resistance over 0.45 to 1.35 V, low enough that 0.4 V left on 0.2 pF of node parasitics falls to a quarter LSB of charge within the 2.6 ns reset | at most 3 | 2.3107 | kOhm | ss_cold_lowrc | 0.84298 | 2.3107 | met on the schematic |
| Share of one residue that leaks into the next, opposite one, after the output reset (schematic) | at most 1 | 0.16897 | % | ff_hot_1v7 | 0.0072852 | 0.16897 | met on the schematic |
| Least Vds - Vdsat over the conveyor's devices during the transfer (schematic) | at least 50 | -208.24 | mV | fs_hot | -208.24 | 34.36 | missed on the schematic |

Each row at each crossing:

```
carryover: ff_hot_1v7=0.169 ff_cold=0.07858 ss_cold_1v9=0.007285 ss_cold_lowrc=0.0824 ff_hot_highrc=0.09735 sf_cold=0.01672 fs_cold=0.01266 sf_hot=0.03225 fs_hot=0.09218
cdac_precharge_gap: ff_hot_1v7=0.6287 ff_cold=0.4152 ss_cold_1v9=0.5487 ss_cold_lowrc=0.7575 ff_hot_highrc=0.4876 sf_cold=0.7367 fs_cold=0.5992 sf_hot=0.601 fs_hot=0.5376
cmfb_stability: ff_hot_1v7=97.69 ff_cold=97.49 ss_cold_1v9=99.22 ss_cold_lowrc=119 ff_hot_highrc=93.91 sf_cold=115 fs_cold=99.34 sf_hot=98.4 fs_hot=96.02
comparator_decision: ff_hot_1v7=0.9058 ff_cold=0.758 ss_cold_1v9=1.027 ss_cold_lowrc=1.331 ff_hot_highrc=0.7652 sf_cold=1.2 fs_cold=1.124 sf_hot=0.8627 fs_hot=0.9064
comparator_held: ff_hot_1v7=0 ff_cold=0 ss_cold_1v9=0 ss_cold_lowrc=0 ff_hot_highrc=0 sf_cold=0 fs_cold=0 sf_hot=0 fs_hot=0
conveyor_headroom: ff_hot_1v7=-170.7 ff_cold=-84.99 ss_cold_1v9=34.36 ss_cold_lowrc=-0.3514 ff_hot_highrc=-184.2 sf_cold=6.179 fs_cold=-79.67 sf_hot=-30.09 fs_hot=-208.2
gain_corners: ff_hot_1v7=-0.9892 ff_cold=-1.015 ss_cold_1v9=-0.9785 ss_cold_lowrc=-1.016 ff_hot_highrc=-1.019 sf_cold=-1.034 fs_cold=-0.9893 sf_hot=-0.9769 fs_hot=-0.992
loop_noise: ff_hot_1v7=305.8 ff_cold=319.3 ss_cold_1v9=274.3 ss_cold_lowrc=274.6 ff_hot_highrc=262.6 sf_cold=238.1 fs_cold=254.7 sf_hot=331.1 fs_hot=300.2
ron_cdac: ff_hot_1v7=0.6338 ff_cold=0.466 ss_cold_1v9=0.8626 ss_cold_lowrc=1.451 ff_hot_highrc=0.5003 sf_cold=1.026 fs_cold=0.8635 sf_hot=0.6633 fs_hot=0.6164
ron_memcell: ff_hot_1v7=1.75 ff_cold=1.296 ss_cold_1v9=2.212 ss_cold_lowrc=3.599 ff_hot_highrc=1.384 sf_cold=2.655 fs_cold=2.182 sf_hot=1.825 fs_hot=1.611
ron_reset: ff_hot_1v7=1.129 ff_cold=0.843 ss_cold_1v9=1.443 ss_cold_lowrc=2.311 ff_hot_highrc=0.8964 sf_cold=1.871 fs_cold=1.409 sf_hot=1.178 fs_hot=1.027
sar_static_code: ff_hot_1v7=0.9 ff_cold=0.9 ss_cold_1v9=1.1 ss_cold_lowrc=2.1 ff_hot_highrc=0.9 sf_cold=1.1 fs_cold=0.9 sf_hot=0.2 fs_hot=0.9
startup: ff_hot_1v7=0.3229 ff_cold=0.3229 ss_cold_1v9=0.3229 ss_cold_lowrc=0.3854 ff_hot_highrc=0.3229 sf_cold=0.3229 fs_cold=0.3854 sf_hot=0.3229 fs_hot=0.3229
tmode_bit: ff_hot_1v7=0 ff_cold=0 ss_cold_1v9=0 ss_cold_lowrc=0 ff_hot_highrc=0 sf_cold=0 fs_cold=0 sf_hot=0 fs_hot=0
tmode_code: ff_hot_1v7=1.2 ff_cold=1.2 ss_cold_1v9=1.2 ss_cold_lowrc=1.2 ff_hot_highrc=1.2 sf_cold=1.2 fs_cold=1.2 sf_hot=1.2 fs_hot=1.2
```
