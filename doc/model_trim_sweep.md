# Trim sweep on the model

Made by `make model-trim-sweep` (model/sweeps.py trim): the production trim procedure (orca/trim.py, the committed ratio table orca/trim_table.csv) run on the real-number model at each corner; each measurement is a model run in Icarus with the control held on at that code, its frequency fitted over 2 to 8 ns. The model's frequency per code comes from the model bench at that corner: codes 0, 8 and 15 simulated on the transistor macro (drawn core extracted), the others linear in capacitance between them, so the codes other than 0, 8 and 15 are the model's interpolation, not transistor figures. Untrimmed error (f8 - 4.00 GHz)/4.00 GHz, signed; trimmed error |f - 4.00 GHz|/4.00 GHz, limit 0.75%. Run at tt, ss_hot, ss_cold, ff_hot, ff_cold, ss_bcs, ff_wcs (ss_bcs and ff_wcs, where listed, are the configuration's crossings of passives against transistors), each at its corner's own temperature (the locked trim row trims at 27 C; the model has no temperature of its own). Check of the interpolation at tt, read by hand from one earlier run: the trim_sweep bench (transistors, core extracted, all 16 codes) read 4.1002 GHz at code 4 and 3.9847 GHz at code 7, against the model's 4.1003 and 3.9855 GHz.

| corner | untrimmed error (%) | code | trimmed error (%) | codes measured | met |
|---|---|---|---|---|---|
| tt | -1.267 | 7 | 0.362 | 7, 8 | yes |
| ss_hot | -1.286 | 7 | 0.305 | 7, 8 | yes |
| ss_cold | -1.250 | 7 | 0.262 | 7, 8 | yes |
| ff_hot | -1.478 | 6 | 0.165 | 6, 8 | yes |
| ff_cold | -1.481 | 6 | 0.172 | 6, 8 | yes |
| ss_bcs | +1.546 | 10 | 0.067 | 8, 10 | yes |
| ff_wcs | -4.105 | 4 | 0.206 | 4, 8 | yes |

Frequency at every code (GHz), the model at each corner:

| code | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| 0 | 4.2702 | 4.2999 | 4.3040 | 4.2254 | 4.2273 | 4.3630 | 4.1684 |
| 1 | 4.2258 | 4.2508 | 4.2545 | 4.1865 | 4.1880 | 4.3216 | 4.1221 |
| 2 | 4.1827 | 4.2033 | 4.2067 | 4.1486 | 4.1499 | 4.2815 | 4.0772 |
| 3 | 4.1409 | 4.1574 | 4.1604 | 4.1117 | 4.1127 | 4.2424 | 4.0338 |
| 4 | 4.1004 | 4.1130 | 4.1156 | 4.0757 | 4.0765 | 4.2043 | 3.9918 |
| 5 | 4.0610 | 4.0700 | 4.0723 | 4.0407 | 4.0412 | 4.1673 | 3.9510 |
| 6 | 4.0227 | 4.0283 | 4.0303 | 4.0066 | 4.0069 | 4.1312 | 3.9115 |
| 7 | 3.9855 | 3.9878 | 3.9895 | 3.9733 | 3.9734 | 4.0961 | 3.8731 |
| 8 | 3.9493 | 3.9485 | 3.9500 | 3.9409 | 3.9407 | 4.0618 | 3.8358 |
| 9 | 3.9150 | 3.9109 | 3.9123 | 3.9101 | 3.9099 | 4.0292 | 3.8004 |
| 10 | 3.8816 | 3.8744 | 3.8756 | 3.8800 | 3.8797 | 3.9973 | 3.7660 |
| 11 | 3.8490 | 3.8388 | 3.8400 | 3.8506 | 3.8503 | 3.9662 | 3.7325 |
| 12 | 3.8172 | 3.8042 | 3.8053 | 3.8219 | 3.8215 | 3.9358 | 3.6999 |
| 13 | 3.7862 | 3.7705 | 3.7715 | 3.7938 | 3.7933 | 3.9060 | 3.6682 |
| 14 | 3.7559 | 3.7377 | 3.7387 | 3.7663 | 3.7657 | 3.8770 | 3.6372 |
| 15 | 3.7264 | 3.7058 | 3.7066 | 3.7394 | 3.7388 | 3.8486 | 3.6070 |
