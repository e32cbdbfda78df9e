# Die offset agreement cases

A run folder of `make die-offsets` in miniature, written by hand for tests/test_die_agreement.py:
two offset bench samples and two keystats dies at 1.8 V, 27 C and at 1.62 V, -40 C.

| Condition | Seed | Offset bench (uV) | Die (uV) | Difference (uV) |
|---|---|---|---|---|
| 1.8 V, 27 C | 1 | -511.118 | -511.11 | +0.008 |
| 1.8 V, 27 C | 2 | 30.4828 | 30.4828 | 0 |
| 1.62 V, -40 C | 1 | -600 | -600.01 | -0.01 |
| 1.62 V, -40 C | 2 | 50 | 50.1 | +0.1 |

The largest difference is 0.1 uV, at 1.62 V and -40 C.
