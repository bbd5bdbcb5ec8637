# Drawn core at the crossed corners of benches/crossings.toml, extracted

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the best trim code of the drawn and extracted charge-amplifier core (conveyor, CMFB, trim legs, residue memory) on its real node load | at least -1.04, at most -0.96 | -0.96599 |  | ss_cold_lowrc | -1.0166 | -0.96599 | met |
| Share of one residue that leaks into the next, opposite one, after the output reset, on the drawn and extracted core | at most 1 | 1.0857 | % | ff_cold | 0.067077 | 1.0857 | missed |

Each row at each crossing:

```
core_carryover: ff_hot_1v7=0.1269 ff_cold=1.086 ss_cold_1v9=0.08102 ss_cold_lowrc=0.2751 ff_hot_highrc=0.1155 sf_cold=0.4566 fs_cold=0.4256 sf_hot=0.06708 fs_hot=0.1323
core_gain: ff_hot_1v7=-0.9867 ff_cold=-0.9892 ss_cold_1v9=-0.973 ss_cold_lowrc=-0.966 ff_hot_highrc=-1.014 sf_cold=-0.9725 fs_cold=-0.99 sf_hot=-0.9933 fs_hot=-1.017
```
